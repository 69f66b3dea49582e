#!/usr/bin/env python3
"""Trim, then .noise of the whole circuit with each device's share, grouped by block.

The drawn cells run as their schematics with their extracted wiring, so that each device
keeps its schematic name.

Each figure is one group's integrated output noise (100 kHz to 1.5 GHz) over
the midband transimpedance, in nA rms; the groups add in power to the total.
"""
import re

import numpy as np

from frontend import ROOT, Corner, open_trimmed, report, subcircuit, transimpedance, with_schematic
from tia import measure

DRAWN = ("tia_stages", "rf_array", "replica_rf", "offset_dac", "bias_mirror", "offset_loop")

# device name patterns, first match wins
GROUPS = (
    ("input_device", r"xstages\.xm1\."),
    ("cascode", r"xstages\.xm2\."),
    ("load", r"xstages\.xm3\."),
    ("replica_stage", r"xstages\.xm[123]r\."),
    ("feedback_main", r"xrf\.xrm"),
    ("feedback_legs", r"xrf\.xr"),
    ("trim_switches", r"xrf\.x[np]"),
    ("feedback_other", r"xrf\."),
    ("replica_feedback", r"xreplica\.xrf"),
    ("replica_lowpass", r"xreplica\."),
    ("bias", r"xbias\."),
    ("offset_dac", r"xdac\."),
    ("post_amplifier", r"xcml\."),
    ("decoder", r"xdecoder\."),
    ("bond", r"^rbond"),
)


def group_of(device):
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    return "other"


def main():
    corner = Corner()
    cells = open(corner.netlist).read()
    for name in DRAWN:
        schematic = subcircuit((ROOT / "circuit" / f"{name}.spice").read_text(), name)
        cells = with_schematic(cells, name, schematic.group(0))
    cells_path = corner.folder / "cells_named.spice"
    cells_path.write_text(cells)
    session, _, _, _ = open_trimmed(corner, cells=cells_path)
    _, _, zmid = transimpedance(session)

    # one point a summary, so that ngspice keeps each device's spectrum
    plot = session.run("noise v(out,outb) iph dec 40 1e5 2e9 1")
    freq = np.real(plot.vector("frequency"))
    total = measure.input_noise(freq, np.real(plot.vector("onoise_spectrum")), zmid)

    # a device's spectrum, without its components (the same name with a suffix)
    spectra = [name for name in plot.vector_names()
               if name.startswith("onoise_") and name != "onoise_spectrum" and not name.startswith("onoise_total")]
    devices = [name for name in spectra
               if not any(name.startswith(other + "_") for other in spectra if other != name)]

    powers = {}
    for vector in devices:
        current = measure.input_noise(freq, np.real(plot.vector(vector)), zmid)
        group = group_of(vector[len("onoise_"):])
        powers[group] = powers.get(group, 0.0) + current ** 2
    session.close()

    if not powers:
        raise SystemExit("the noise run kept no device spectra")
    for group, power in sorted(powers.items(), key=lambda item: -item[1]):
        report(f"noise_na_{group}", np.sqrt(power) * 1e9)
    report("noise_na_sum", np.sqrt(sum(powers.values())) * 1e9)
    report("noise_na_total", total * 1e9)


if __name__ == "__main__":
    main()
