#!/usr/bin/env python3
"""Production trim, then transimpedance, bandwidth, peaking, noise and offset at the corner."""
import numpy as np

from frontend import Corner, open_trimmed, report
from tia import measure

AC_SWEEP = "ac dec 40 1e5 2e10"
NOISE_SWEEP = "noise v(out,outb) iph dec 40 1e5 2e9"


def main():
    corner = Corner()
    session, tester, result, tester_error = open_trimmed(corner)

    plot = session.run("op")
    offset = plot.scalar("out") - plot.scalar("outb")
    tester.set_offset_code(0)
    plot = session.run("op")
    untrimmed = plot.scalar("out") - plot.scalar("outb")
    tester.set_offset_code(result.offset_code)

    plot = session.run(AC_SWEEP)
    freq = np.real(plot.vector("frequency"))
    zt = np.abs(plot.vector("out") - plot.vector("outb"))
    zmid = measure.midband(freq, zt)

    plot = session.run(NOISE_SWEEP)
    noise = measure.input_noise(np.real(plot.vector("frequency")), np.real(plot.vector("onoise_spectrum")), zmid)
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
