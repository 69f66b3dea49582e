#!/usr/bin/env python3
"""Production trim, then peaking and bandwidth at every gain code, at the corner."""
from frontend import Corner, open_trimmed, report, transimpedance
from tia import measure

GAIN_CODES = range(16)


def main():
    corner = Corner()
    session, tester, result, _ = open_trimmed(corner)

    peaking = {}
    bandwidth = {}
    for code in GAIN_CODES:
        tester.set_gain_code(code)
        freq, zt, zmid = transimpedance(session)
        peaking[code] = measure.peaking_db(freq, zt, zmid)
        bandwidth[code] = measure.bandwidth(freq, zt, zmid) / 1e9
    session.close()

    # the worst first, since a long line of figures is cut short in summaries
    worst = max(GAIN_CODES, key=lambda code: peaking[code])
    report("peaking_db", peaking[worst])
    print(f"peaking_worst_code = {worst}")
    report("bw_ghz", min(bandwidth.values()))
    print(f"gain_code = {result.gain_code}")
    for code in GAIN_CODES:
        report(f"peaking_db_code{code:02d}", peaking[code])
        report(f"bw_ghz_code{code:02d}", bandwidth[code])


if __name__ == "__main__":
    main()
