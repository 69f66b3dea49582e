#!/usr/bin/env python3
"""Phase margin of offset_loop's local loop (amplifier, follower XMV, integrator capacitor XCI back
to x) on the block alone, by Tian's probe at the follower's gate, at 0 and 500 uA.

The outer loop is closed by ideal elements: `in`, `inr`, `outb` and `outr` held at 0.65 V, and
`out` driven so that out - outb = Zt (Iph + standing - I), I the source's current into `in`. In
the whole circuit the 4 uA that XMST feeds into `inr` lowers outb by the same Zt, so in the dark
the source settles at that standing current; without it the dark point would sit in the source's
dead zone, pinned by the amplifier's offset. lon is high, so .op finds the released state (the
release timer's t at vss). The probe is the whole-circuit loop bench's, which finds the follower's
fingers by their nets, since the extraction renames and splits devices.
"""
import sys
from pathlib import Path

import numpy as np

from frontend import Corner, compact_models, report  # puts the project on the path
from loop_bench import LOCAL_CURRENT, LOCAL_NODE, LOCAL_SOURCE, loop_gain, probed_follower  # noqa: E402
from tia import measure  # noqa: E402
from tia.ngspice import Session  # noqa: E402

ZT = 1496.0
STANDING = 4e-6
LEVEL = 0.65
CURRENTS = {"0ua": 0.0, "500ua": 500e-6}


def main():
    corner = Corner()
    cells = corner.folder / "cells_probed.spice"
    cells.write_text(probed_follower(Path(corner.netlist).read_text()))
    vdd = corner.supply
    lines = [
        "* offset_loop local loop",
        f".include {corner.header}",
        f".include {cells}",
        f"vsupply vdd 0 dc {vdd!r}",
        f"vin in 0 dc {LEVEL}",
        f"vinr inr 0 dc {LEVEL}",
        f"voutb outb 0 dc {LEVEL}",
        f"voutr outr 0 dc {LEVEL}",
        f"vlon lon 0 dc {vdd!r}",
        "vlonb lonb 0 dc 0",
        "* 50 uA diode, as the bias mirror's vbn",
        "ibias vdd vbn dc 50u",
        "xbias vbn vbn 0 0 sg13_lv_nmos w=12u l=2u",
        "* the average photocurrent in amperes, as a voltage",
        "vphoto photo 0 dc 0",
        f"bout out 0 v = {LEVEL} + {ZT} * (v(photo) + {STANDING} - i(vin))",
        "xdut out outb in inr outr lon lonb vbn vdd 0 offset_loop",
        *compact_models(),
        ".end",
    ]
    session = Session(lines, corner.folder)
    probe = (f"xdut.{LOCAL_NODE}", f"v.xdut.{LOCAL_SOURCE}", f"i.xdut.{LOCAL_CURRENT}")
    margins = []
    for label, photocurrent in CURRENTS.items():
        session.command(f"alter vphoto dc = {photocurrent!r}")
        op = session.run("op")
        source = op.scalar("vin#branch")
        report(f"source_{label}_ua", source * 1e6)
        report(f"follower_gate_{label}_v", op.scalar("xdut.g"))
        report(f"difference_{label}_mv", (op.scalar("out") - op.scalar("outb")) * 1e3)
        # held within the project's 3 mV of out - outb, the amplifier's offset times Zt aside
        if abs(source - photocurrent - STANDING) * ZT > 3e-3:
            raise SystemExit(f"the operating point at {label} is not the loop's: {source * 1e6:.3f} uA")
        freq, gain = loop_gain(session, probe, "ac dec 20 1e2 1e9")
        margin = measure.phase_margin(freq, gain)
        k = np.nonzero(np.abs(gain) < 1)[0][0]
        crossing = float(np.exp(np.interp(0.0, np.log(np.abs(gain[k - 1:k + 1]))[::-1], np.log(freq[k - 1:k + 1])[::-1])))
        report(f"dc_gain_{label}", abs(gain[0]))
        report(f"crossover_{label}_mhz", crossing / 1e6)
        report(f"pm_local_{label}_deg", margin)
        margins.append(margin)
    report("pm_local_min_deg", min(margins))
    session.close()


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed simulation fails the bench
        print(f"offset_loop_local: {error}", file=sys.stderr)
        sys.exit(1)
