#!/usr/bin/env python3
"""Trim, then a 2.5 Gb/s PRBS7 photocurrent into the whole circuit and the CML pair."""
import numpy as np

from frontend import Corner, bit_source, open_trimmed, report
from tia import measure

BIT_PERIOD = 400e-12
EDGE = 30e-12
HIGH = 20e-6
FIRST_BIT = 2e-9
BITS = 270


def main():
    corner = Corner()
    bits = measure.prbs7(BITS)
    session, tester, result, _ = open_trimmed(corner, extra=bit_source(bits, 0.0, HIGH, FIRST_BIT, BIT_PERIOD, EDGE))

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
