#!/usr/bin/env python3
"""Production trim, then transimpedance, bandwidth, peaking, noise and offset at the corner."""
from frontend import Corner, input_noise, open_trimmed, report, transimpedance
from tia import measure


def main():
    corner = Corner()
    session, tester, result, tester_error = open_trimmed(corner)

    offset = tester.read_differential()
    tester.set_offset_code(0)
    untrimmed = tester.read_differential()
    tester.set_offset_code(result.offset_code)

    freq, zt, zmid = transimpedance(session)
    noise = input_noise(session, zmid)
    session.close()

    report("zt_dbohm", measure.to_dbohm(zmid), 5)
    report("bw_ghz", measure.bandwidth(freq, zt, zmid) / 1e9)
    report("peaking_db", measure.peaking_db(freq, zt, zmid))
    report("noise_na", noise * 1e9)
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
