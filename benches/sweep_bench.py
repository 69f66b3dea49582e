#!/usr/bin/env python3
"""Input-device size sweep at fixed gm/ID and feedback resistance (Abidi's noise minimum).

The whole signal stage (input device, cascode, load) of the schematic, with the drawn cell's
extracted wiring, is scaled by finger count, so its current density and gm/ID stay fixed while
Cg runs from 0.1 to 1 times the 250 fF of photodiode and stray. The gain code stays at 7, untrimmed.
"""
import math
import re

from frontend import ROOT, Corner, input_noise, netlist_lines, report, subcircuit, transimpedance, with_schematic
from tia import measure
from tia.ngspice import Session

SOURCE_CAPACITANCE = 250e-15
CHOSEN_GATE = 50e-15
SHARES = [round(0.1 * k, 1) for k in range(1, 11)]
SIGNAL_DEVICES = ("XM1", "XM2", "XM3")
GAIN_CODE = 7


def tag(share):
    """The figure-name suffix of a sweep point: 020 for 0.2."""
    return f"{round(share * 100):03d}"


def scaled_cells(cells, schematic, factor):
    """The cells file with tia_stages replaced by its schematic, the signal stage scaled by `factor`.

    Once tia_stages is drawn, the cells file holds its extraction, whose devices carry the
    extractor's names and sizes; the sweep scales the schematic instead, and the extracted
    wiring with it.
    """
    found = subcircuit(schematic, "tia_stages")
    if found is None:
        raise SystemExit("no tia_stages subcircuit in the schematic")
    body = found.group(0)
    for device in SIGNAL_DEVICES:
        pattern = re.compile(rf"^({device}(?!R)\w* .*?\bw=)([0-9.]+)u( .*?\bng=)(\d+)", re.MULTILINE | re.IGNORECASE)
        matches = list(pattern.finditer(body))
        if not matches:
            raise SystemExit(f"{device} with w= and ng= not found in the tia_stages schematic")
        for match in reversed(matches):
            fingers = int(match.group(4)) * factor
            if abs(fingers - round(fingers)) > 1e-9:
                raise SystemExit(f"{device}: {factor} times {match.group(4)} fingers is not whole")
            width = float(match.group(2)) * factor
            body = body[:match.start()] + f"{match.group(1)}{width:.4f}u{match.group(3)}{round(fingers)}" + body[match.end():]
    return with_schematic(cells, "tia_stages", body, wiring_scale=factor)


def point(corner, cells_path):
    session = Session(netlist_lines(corner, cells=cells_path), corner.folder)
    try:
        session.set_temperature(corner.temperature)
        for bit in range(4):
            session.alter(f"vgain{bit} dc={corner.supply * (GAIN_CODE >> bit & 1)!r}")
        plot = session.run("op")
        power = -plot.scalar("i(vsupply)") * corner.supply
        freq, zt, zmid = transimpedance(session)
        bandwidth = measure.bandwidth(freq, zt, zmid)
        noise = input_noise(session, zmid)
    finally:
        session.close()
    return noise, bandwidth, power


def main():
    corner = Corner()
    cells = open(corner.netlist).read()
    schematic = (ROOT / "circuit" / "tia_stages.spice").read_text()
    noises = {}
    for share in SHARES:
        factor = share * SOURCE_CAPACITANCE / CHOSEN_GATE
        cells_path = corner.folder / f"cells_{share:.1f}.spice"
        cells_path.write_text(scaled_cells(cells, schematic, factor))
        noise, bandwidth, power = point(corner, cells_path)
        report(f"noise_na_{tag(share)}", noise * 1e9)
        report(f"bw_ghz_{tag(share)}", bandwidth / 1e9)
        report(f"power_mw_{tag(share)}", power * 1e3)
        noises[share] = noise
    chosen = noises[round(CHOSEN_GATE / SOURCE_CAPACITANCE, 1)]
    best_share = min(noises, key=noises.get)
    report("noise_penalty_db", 10 * math.log10(chosen / noises[best_share]))
    report("noise_minimum_share", best_share)


if __name__ == "__main__":
    main()
