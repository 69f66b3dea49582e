#!/usr/bin/env python3
"""Phase margin of offset_loop's local loop (amplifier, follower XMV, integrator capacitor XCI back
to x) on the block alone, by Tian's probe at the follower's gate, at 0 and 500 uA.

The outer loop is closed by ideal elements: `in`, `inr`, `outb` and `outr` held at 0.65 V, and
`out` driven so that out - outb = Zt (Iph + standing - I), I the source's current into `in`. In
the whole circuit the 4 uA that XMST feeds into `inr` lowers outb by the same Zt, so in the dark
the source settles at that standing current; without it the dark point would sit in the source's
dead zone, pinned by the amplifier's offset. lon is high, so .op finds the released state (the
release timer's t at vss). The follower's fingers are found by their nets, since the extraction
renames and splits devices.
"""
import sys
from pathlib import Path

import numpy as np

from frontend import Corner, compact_models, report, subcircuit  # puts the project on the path
from tia import measure  # noqa: E402
from tia.ngspice import Session  # noqa: E402

ZT = 1496.0
STANDING = 4e-6
LEVEL = 0.65
CURRENTS = {"0ua": 0.0, "500ua": 500e-6}
GATE, SOURCE, DRAIN = "g", "s", "e"
PROBE_NODE, PROBE_SOURCE, PROBE_CURRENT = "local_gate", "vlocalprobe", "ilocalprobe"


def probed(text):
    """offset_loop with Tian's probe between the follower's fingers and their driver g."""
    found = subcircuit(text, "offset_loop")
    if found is None:
        raise SystemExit("no offset_loop subcircuit in the cells file")
    lines = found.group(0).splitlines()
    fingers = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[5].lower() == "sg13_lv_pmos" and fields[2] == GATE and fields[4] == SOURCE \
                and {fields[1], fields[3]} == {DRAIN, SOURCE}:
            fields[2] = PROBE_NODE
            lines[index] = " ".join(fields)
            fingers += 1
    if fingers == 0:
        raise SystemExit("no follower finger (PMOS, gate g, source and bulk s, drain e) in offset_loop")
    ends = len(lines) - 1
    lines[ends:ends] = [f"{PROBE_SOURCE} {PROBE_NODE} {GATE} dc 0 ac 0", f"{PROBE_CURRENT} 0 {PROBE_NODE} dc 0 ac 0"]
    print(f"follower_fingers = {fingers}")
    return text[:found.start()] + "\n".join(lines) + text[found.end():]


def main():
    corner = Corner()
    cells = corner.folder / "cells_probed.spice"
    cells.write_text(probed(Path(corner.netlist).read_text()))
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
    node, voltage, current = f"xdut.{PROBE_NODE}", f"v.xdut.{PROBE_SOURCE}", f"i.xdut.{PROBE_CURRENT}"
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
        runs = []
        for probe in (f"@{voltage}[acmag]", f"@{current}[acmag]"):
            session.command(f"alter {probe} = 1")
            plot = session.run("ac dec 20 1e2 1e9")
            runs.append((np.real(plot.vector("frequency")), plot.vector(node), plot.vector(f"{voltage}#branch")))
            session.command(f"alter {probe} = 0")
        (freq, v1, i1), (_, v2, i2) = runs
        gain = measure.loop_gain_tian(v1, i1, v2, i2)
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
