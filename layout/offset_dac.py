#!/usr/bin/env python3
"""Layout of offset_dac on IHP SG13G2, from the kit's PCells.

Run: python3 layout/offset_dac.py --out build/gds [--png doc]
"""
import kit
from kit import METAL1, METAL2, VIA1, Block, extend, gate_bar


def draw():
    """offset_dac: seven unit sinks in one common-centroid row, bit and side switches beside it."""
    # Sizes of circuit/offset_dac.spice: w, l in um
    UNIT = (0.5, 2.0)  # every sink, about 1.9 uA from vbn at tt
    # Switches right of the array, left to right: name, w, l, net of the left strip, of the right strip
    SWITCHES = [
        ("mag2", 1.0, 0.13, "n2", "sum"),   # four units
        ("mag1", 0.5, 0.13, "n1", "sum"),
        ("mag0", 0.5, 0.13, "n0", "sum"),
        ("tosig", 1.0, 0.13, "sum", "in"),  # small, to keep the inputs light
        ("torep", 1.0, 0.13, "sum", "inr"),
    ]
    # Sink row: bit of each unit, D a dummy. Each bit is symmetric about the centre, so a
    # linear gradient along the row moves every bit by the same fraction.
    ORDER = "D2120212D"
    # Metal2 rails above the row, one per net, Metal1 stubs up from the strips
    RAILS = {"n2": 1.2, "n1": 2.1, "n0": 3.0, "sum": 3.9, "in": 4.8, "inr": 4.8}

    block = Block("offset_dac")
    pitch = 3.2
    y_tie = (-1.30, -0.80)  # substrate tie below the gate bars
    reach = {}  # x of every strip on each rail's net

    def to_rail(mos, strip, net):
        extend(block, mos, (strip,), RAILS[net] + 0.29)
        block.via(VIA1, mos.centre(strip), RAILS[net])
        reach.setdefault(net, []).append(mos.centre(strip))

    # Sinks: sources down to the tie, gates at the bottom onto the vbn rail in Metal2, drains up
    gates = []
    for i, bit in enumerate(ORDER):
        unit = block.mos("nmos", *UNIT, 1, i * pitch, 0.0)
        bar = gate_bar(block, unit, -1)
        extend(block, unit, unit.sources, y_tie[1])
        if bit == "D":  # dummy: gate, drain and source on vss
            extend(block, unit, unit.drains, y_tie[1])
            block.rect(METAL1, unit.strips[0][0], bar[1], unit.strips[-1][1], bar[3])
            continue
        to_rail(unit, unit.drains[0], f"n{bit}")
        gates.append((bar[0] + bar[2]) / 2)
        block.via(VIA1, gates[-1], (bar[1] + bar[3]) / 2, across=True)
    x_right = unit.x1
    y_gate = (bar[1] + bar[3]) / 2
    block.rect(METAL2, gates[0] - 0.29, y_gate - 0.13, gates[-1] + 0.29, y_gate + 0.13)
    block.label(METAL2, "vbn", gates[0] - 0.29, y_gate - 0.13, gates[0] + 0.29, y_gate + 0.13)

    # Switches: gates at the bottom, labelled on their bars
    x = x_right + 1.0
    for gate, w, l, left, right in SWITCHES:
        switch = block.mos("nmos", w, l, 1, x, 0.0)
        bar = gate_bar(block, switch, -1)
        pad = (bar[0], bar[1] - 0.1, bar[2], bar[3])  # for the Metal1 area
        block.rect(METAL1, *pad)
        block.label(METAL1, gate, *pad)
        to_rail(switch, 0, left)
        to_rail(switch, 1, right)
        x = switch.x1 + 0.8
    x_right = x - 0.8

    # Rails, and the two outputs as pads on their own
    for net in ("n2", "n1", "n0", "sum"):
        y = RAILS[net]
        block.rect(METAL2, min(reach[net]) - 0.3, y - 0.3, max(reach[net]) + 0.3, y + 0.3)
    for net in ("in", "inr"):
        cx, y = reach[net][0], RAILS[net]
        block.rect(METAL2, cx - 0.3, y - 0.3, cx + 0.3, y + 0.3)
        block.label(METAL2, net, cx - 0.3, y - 0.3, cx + 0.3, y + 0.3)

    # Substrate tie under the whole row
    x_left = -0.5
    block.ptap(x_left, y_tie[0], x_right + 0.5, y_tie[1])
    block.label(METAL1, "vss", x_left, y_tie[0], x_left + 0.6, y_tie[1])
    return block


if __name__ == "__main__":
    kit.run(draw)
