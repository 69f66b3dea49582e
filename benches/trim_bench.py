#!/usr/bin/env python3
"""Production trim, then transimpedance, bandwidth, peaking, noise and offset at the corner."""
import math

from frontend import Corner, input_noise, open_trimmed, report, transimpedance
from tia import measure
from tia.trim import Measurement

LOW_SUPPLY = 1.08
# Zt at these points shows the low-frequency response; 100 kHz stands for DC
SPOT_FREQUENCIES = (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7), ("100mhz", 1e8), ("1ghz", 1e9))


# Every operating point starts with gmin stepping: at -40 C a plain Newton start met a singular pivot
# at the loop's ri1, behind its open switch, and the session must take that warning as a failure.
# Only here: in the loop bench the wake-up's start from this path stopped on 'timestep too small'.
SOLVER = (".options noopiter",)


def main():
    corner = Corner()
    session, tester, result, tester_error = open_trimmed(corner, extra=SOLVER)

    offset = tester.read_differential()
    tester.set_offset_code(0)
    untrimmed = tester.read_differential()
    tester.set_offset_code(result.offset_code)

    # the same die's DC transimpedance at 1.2 V and at 1.08 V, at the corner's temperature
    readings = Measurement(tester)
    dc = {}
    for supply in (1.2, LOW_SUPPLY):
        tester.set_conditions(corner.temperature, supply)
        dc[supply] = readings.transimpedance(result.gain_code)
    tester.set_photocurrent(0.0)
    tester.set_conditions(corner.temperature, corner.supply)

    freq, zt, zmid = transimpedance(session)
    noise = input_noise(session, zmid)
    session.close()

    report("zt_dbohm", measure.to_dbohm(zmid), 5)
    for label, frequency in SPOT_FREQUENCIES:
        report(f"zt_{label}_ohm", measure.magnitude_at(freq, zt, frequency), 5)
    report("zt_dc_over_band", measure.magnitude_at(freq, zt, SPOT_FREQUENCIES[0][1]) / zmid, 5)
    report("bw_ghz", measure.bandwidth(freq, zt, zmid) / 1e9)
    report("peaking_db", measure.peaking_db(freq, zt, zmid))
    report("noise_na", noise * 1e9)
    report("zt_supply_change_db", abs(20 * math.log10(dc[LOW_SUPPLY] / dc[1.2])))
    report("offset_mv", abs(offset) * 1e3)
    report("offset_untrimmed_mv", abs(untrimmed) * 1e3)
    report("trim_zt_ohm", result.zt_ohm)
    report("trim_offset_mv", result.offset_trimmed_v * 1e3)
    report("tester_error_mv", tester_error * 1e3)
    print(f"converged = {int(result.converged)}")
    print(f"gain_code = {result.gain_code}")
    print(f"offset_code = {result.offset_code}")


if __name__ == "__main__":
    main()
