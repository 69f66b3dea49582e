#!/usr/bin/env python3
"""Trim, then a 2.5 Gb/s PRBS7 photocurrent into the whole circuit and the CML pair."""
import numpy as np

from frontend import Corner, open_trimmed, report
from tia import measure

BIT_PERIOD = 400e-12
EDGE = 30e-12
HIGH = 20e-6
FIRST_BIT = 2e-9
BITS = 270


def data_source(bits):
    """PWL photocurrent, edges centred on the bit boundaries."""
    points = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        boundary = FIRST_BIT + k * BIT_PERIOD
        new = HIGH * bit
        if new != level:
            points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, new)]
            level = new
    points.append((FIRST_BIT + len(bits) * BIT_PERIOD + 1e-9, level))
    lines = ["idata in ret pwl("]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in points]
    lines.append("+ )")
    return lines


def main():
    corner = Corner()
    bits = measure.prbs7(BITS)
    session, tester, result, _ = open_trimmed(corner, extra=data_source(bits))

    stop = FIRST_BIT + BITS * BIT_PERIOD
    session.command("save cmlp cmln")
    plot = session.run(f"tran 1p {stop:.6e} 0 2p")
    time = np.real(plot.vector("time"))
    differential = np.real(plot.vector("cmlp") - plot.vector("cmln"))
    session.close()

    eye = measure.eye(time, differential, BIT_PERIOD, bits, FIRST_BIT, skip_bits=8, polarity=+1)
    # kept in the run folder for the datasheet's eye plot
    np.savez_compressed(corner.folder / "eye.npz", time=time, differential=differential,
                        bit_period=BIT_PERIOD, first_bit=FIRST_BIT, latency=eye["latency"])
    report("eye_pct", eye["eye_pct"])
    print(f"errors = {eye['errors']}")
    print(f"bits_compared = {eye['compared']}")
    report("latency_ps", eye["latency"] * 1e12)
    print(f"gain_code = {result.gain_code}")
    print(f"offset_code = {result.offset_code}")


if __name__ == "__main__":
    main()
