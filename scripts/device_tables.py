#!/usr/bin/env python3
"""gm/ID, current density and gate capacitance tables of the sg13_lv devices, from ngspice sweeps.

Gate capacitance is taken from the gate admittance of an AC run, because the PSP
operating-point capacitances read about a third of it on this kit.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
PROBE_HZ = 100e6
WIDTH_UM = 10.0


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(kind, length_um, vds, vgs_points, corner, temp):
    sign = 1 if kind == "nmos" else -1
    gate = " ".join(f"{v:.4f}" for v in vgs_points)
    return f"""* {kind} table
.lib {MODELS}/cornerMOSlv.lib mos_{corner}
.temp {temp}
Vg g 0 dc 0 ac 1
Vd d 0 dc {sign * vds}
XM d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length_um}u ng=2
.control
set num_threads=1
set wr_singlescale
foreach vgs {gate}
  alter vg dc={sign}*$vgs
  op
  let id = abs(i(vd))
  let gm = abs(@n.xm.nsg13_lv_{kind}[gm])
  let gds = abs(@n.xm.nsg13_lv_{kind}[gds])
  ac lin 1 {PROBE_HZ} {PROBE_HZ}
  let cgg = abs(imag(i(vg)))/(2*pi*{PROBE_HZ})
  echo "row $vgs $&op.id $&op.gm $&op.gds $&cgg"
  destroy all
end
.endc
.end
"""


def sweep(kind, length_um, vds, corner="tt", temp=27):
    vgs = np.round(np.arange(0.30, 1.001, 0.025), 4)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        spiceinit(folder)
        (folder / "table.sp").write_text(deck(kind, length_um, vds, vgs, corner, temp))
        result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on the {kind} sweep:\n{text[-2000:]}")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("row ")]
    if len(rows) != len(vgs):
        raise RuntimeError(f"{kind} sweep gave {len(rows)} of {len(vgs)} rows")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{kind} sweep has a non-finite value")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kind", choices=["nmos", "pmos"], default="nmos")
    parser.add_argument("--length", type=float, default=0.13, help="um")
    parser.add_argument("--vds", type=float, default=0.3, help="V, magnitude")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()

    table = sweep(args.kind, args.length, args.vds, args.corner, args.temp)
    print(f"# {args.kind} L={args.length} um, |Vds|={args.vds} V, {args.corner}, {args.temp} C,"
          f" per um of width; Cgg from the AC gate admittance at {PROBE_HZ / 1e6:.0f} MHz")
    print(f"{'|Vgs| V':>8} {'ID/W uA/um':>11} {'gm/ID 1/V':>10} {'gm/gds':>7} {'Cgg fF/um':>10} {'fT GHz':>7}")
    for vgs, current, gm, gds, cgg in table:
        print(f"{vgs:8.3f} {current / WIDTH_UM * 1e6:11.2f} {gm / current:10.2f} {gm / gds:7.1f}"
              f" {cgg / WIDTH_UM * 1e15:10.3f} {gm / (2 * np.pi * cgg) / 1e9:7.1f}")


if __name__ == "__main__":
    sys.exit(main())
