#!/usr/bin/env python3
"""Offset loop on a trimmed die: a 2.5 Gb/s PRBS7 at 250 uA average and 10 dB extinction."""
import numpy as np

from frontend import Corner, bit_source, open_trimmed, report
from loop_bench import PROBE_SOURCE, probed_top
from tia import measure

BIT_PERIOD = 400e-12
EDGE = 30e-12
AVERAGE = 250e-6
EXTINCTION_DB = 10.0
PATTERN = 127
FIRST_BIT = 1e-9
# one pattern of pre-roll, one judged, and room for the latency search at the end
BITS = 2 * PATTERN + 8

RATIO = 10 ** (EXTINCTION_DB / 10)
HIGH = 2 * AVERAGE * RATIO / (RATIO + 1)
LOW = 2 * AVERAGE / (RATIO + 1)


def levels(time, value, bits, latency, compared):
    """Mean of `value` at the eye centre over the compared ones and over the compared zeros."""
    centres = FIRST_BIT + (compared + 0.5) * BIT_PERIOD + latency
    sampled = np.interp(centres, time, value)
    sent = bits[compared] == 1
    return float(np.mean(sampled[sent])), float(np.mean(sampled[~sent]))


def time_average(time, value, start):
    inside = time >= start
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    corner = Corner()
    bits = measure.prbs7(BITS)
    mean = float(np.mean(np.where(bits[:PATTERN] == 1, HIGH, LOW)))
    source = bit_source(bits, LOW, HIGH, FIRST_BIT, BIT_PERIOD, EDGE, start=mean)
    session, tester, result, _ = open_trimmed(corner, extra=source,
                                              top=probed_top(corner.folder))
    session.alter(f"vloop_en dc={corner.supply!r}")

    stop = FIRST_BIT + BITS * BIT_PERIOD
    session.command(f"save cmlp cmln out outb v.xdut.{PROBE_SOURCE}#branch")
    plot = session.run(f"tran 1p {stop:.6e} 0 2p")
    time = np.real(plot.vector("time"))
    differential = np.real(plot.vector("cmlp") - plot.vector("cmln"))
    out = np.real(plot.vector("out"))
    stage = out - np.real(plot.vector("outb"))
    source = -np.real(plot.vector(f"v.xdut.{PROBE_SOURCE}#branch"))
    session.close()

    eye = measure.eye(time, differential, BIT_PERIOD, bits, FIRST_BIT, skip_bits=PATTERN, polarity=+1)
    if eye["compared"] < PATTERN:
        raise SystemExit(f"only {eye['compared']} bits compared, fewer than one pattern")
    np.savez_compressed(corner.folder / "overload_eye.npz", time=time, differential=differential,
                        stage=stage, bit_period=BIT_PERIOD, first_bit=FIRST_BIT, latency=eye["latency"])

    # compression: out - outb at the two levels against the operating point at the mean
    stage_eye = measure.eye(time, stage, BIT_PERIOD, bits, FIRST_BIT, skip_bits=PATTERN, polarity=+1)
    compared = np.arange(PATTERN, PATTERN + stage_eye["compared"])
    one, zero = levels(time, stage, bits, stage_eye["latency"], compared)
    start = FIRST_BIT + PATTERN * BIT_PERIOD
    judged = time >= start

    # figures
    report("overload_eye_pct", eye["eye_pct"])
    print(f"overload_errors = {eye['errors']}")
    print(f"bits_compared = {eye['compared']}")
    report("stage_eye_pct", stage_eye["eye_pct"])
    report("swing_one_mv", (one - stage[0]) * 1e3)
    report("swing_zero_mv", (stage[0] - zero) * 1e3)
    # half the step at the trimmed DC transimpedance, for comparison
    report("swing_linear_mv", (HIGH - LOW) / 2 * result.zt_ohm * 1e3)
    report("stage_mean_mv", time_average(time, stage, start) * 1e3)
    report("out_max_v", float(np.max(out[judged])))
    report("out_min_v", float(np.min(out[judged])))
    report("source_start_ua", source[0] * 1e6)
    report("source_mean_ua", time_average(time, source, start) * 1e6)
    report("latency_ps", eye["latency"] * 1e12)
    print(f"gain_code = {result.gain_code}")
    print(f"offset_code = {result.offset_code}")


if __name__ == "__main__":
    main()
