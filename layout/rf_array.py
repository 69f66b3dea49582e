#!/usr/bin/env python3
"""Layout of rf_array on IHP SG13G2, from the kit's PCells.

Run: python3 layout/rf_array.py --out build/gds [--png doc]
"""
import kit
from kit import (EXTBLOCK, METAL1, METAL2, METAL3, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                 Block, extend, gate_bar, join_ends, snap)


def draw():
    """rf_array: the feedback array of rppd units with its switches and caps."""
    # Sizes of circuit/rf_array.spice, in um
    UNIT = (0.5, 7.62)  # every rppd unit: w, l
    SWITCHES = {3: (3.2, 0.13, 1), 2: (1.6, 0.13, 1), 1: (4.5, 0.13, 2), 0: (1.88, 0.13, 2)}  # PMOS on leg k: w, l, fingers
    # cap_cmim: top-plate net, bottom-plate net, side. 1.145 um, not the kit's minimum of
    # 1.14, because MIM.f asks for 1.30 um2 and 1.14 um squared is 1.2996
    CAPS = [("out", "in", 2.9), ("out", "s3", 1.145), ("out", "s2", 1.145), ("s1", "in", 1.145)]
    # Floor plan: the units left to right as (net at the top end, net at the bottom end).
    # Neighbours that share an end net are joined there in Metal1; out and in run on tracks
    # above the array, the switches sit above those (the input end), the caps above the switches.
    COLUMNS = [
        ("vss", "vss"),                                                      # dummy
        ("r0c", "s0"), ("r0c", "r0b"), ("r0a", "r0b"), ("r0a", "tap0"),      # leg 0 from tap0
        ("out", "tap0"), ("in", "tap0"), ("in", "tap0"), ("out", "tap0"),    # strings 3 and 4
        ("out", "r3"), ("s3", "r3"),                                         # leg 3
        ("out", "tap1"), ("in", "tap1"), ("in", "tap1"), ("out", "tap1"),    # strings 2 and 1
        ("r1", "tap1"), ("r1", "s1"),                                        # leg 1 from tap1
        ("out", "r2a"), ("r2b", "r2a"), ("r2b", "r2c"), ("s2", "r2c"),       # leg 2
        ("vss", "vss"),                                                      # dummy
    ]

    block = Block("rf_array")
    pitch = 1.4
    w, l = UNIT
    unit = block.kit_cell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"})
    heads = sorted(p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == METAL1)
    y_bottom_head, y_top_head = [(a[1] + b[1]) / 2 for a, b in heads]
    xs = [i * pitch for i in range(len(COLUMNS))]
    centre = [x + w / 2 for x in xs]
    x_left, x_right = xs[0] - 0.9, xs[-1] + w + 0.9
    for x in xs:
        block.place(unit, x, 0.0)
        block.rect(EXTBLOCK, x - 0.2, 0.0, x + w + 0.2, l)  # so that Magic extracts rppd

    # heights above the array: tracks, switch vias, switches, well tie, caps
    y_out = l + 1.1
    y_in = y_out + 1.5  # 1 um between the tracks: little coupling added to Cf
    y_via = y_in + 0.85
    y_switch = y_via + 0.65
    y_vdd = y_switch + max(pw / ng for pw, _, ng in SWITCHES.values()) + 1.2
    # below: the substrate tie
    y_vss = y_bottom_head - 1.2

    def stub(i, y_from, y_to, half=0.13):
        block.rect(METAL1, centre[i] - half, y_from, centre[i] + half, y_to)

    join_ends(block, COLUMNS, xs, w, (y_top_head, y_bottom_head))

    # Ends onto the tracks, the switches and the substrate tie
    s_column = {}
    for i, (top, bottom) in enumerate(COLUMNS):
        if top in ("out", "in"):
            y = y_out if top == "out" else y_in
            stub(i, y_top_head, y + 0.29)
            block.via(VIA1, centre[i], y)
        elif top.startswith("s"):
            stub(i, y_top_head, y_switch + 0.1)
            s_column[top] = i
        if bottom.startswith("s"):  # up in Metal3 over its own unit
            block.stack(centre[i], y_bottom_head, (VIA1, VIA2))
            block.rect(METAL3, centre[i] - 0.15, y_bottom_head, centre[i] + 0.15, y_via)
            block.stack(centre[i], y_via, (VIA1, VIA2))
            s_column[bottom] = i
        if top == "vss":  # dummy: both heads to the tie, the top one down its outer side
            stub(i, y_bottom_head, y_vss)
            x_side = xs[i] - 0.45 if i == 0 else xs[i] + w + 0.45
            block.rect(METAL1, centre[i], y_top_head - 0.15, x_side, y_top_head + 0.15)
            block.rect(METAL1, x_side - 0.15, y_vss, x_side + 0.15, y_top_head + 0.15)
    block.ptap(x_left, y_vss - 0.3, x_right, y_vss + 0.3)
    block.label(METAL1, "vss", x_left, y_vss - 0.3, x_left + 0.6, y_vss + 0.3)

    # PMOS switches over their legs' ends. With two fingers the leg's end takes the shared
    # middle strip, which halves the junction that an off leg leaves on its node.
    in_x, out_x = [centre[i] for i, c in enumerate(COLUMNS) if c[0] == "in"], \
        [centre[i] for i, c in enumerate(COLUMNS) if c[0] == "out"]
    for bit, (pw, pl, ng) in SWITCHES.items():
        cx = centre[s_column[f"s{bit}"]]
        s_strip, in_strips = (1, (0, 2)) if ng == 2 else (0, (1,))
        p = block.mos("pmos", pw, pl, ng, cx - 0.15 - s_strip * (pl + 0.38), y_switch)
        if abs(p.centre(s_strip) - cx) > 1e-6:
            raise SystemExit(f"switch {bit}: source strip off its leg's end")
        extend(block, p, (s_strip,), y_via - 0.29)
        extend(block, p, in_strips, y_in - 0.29)
        for k in in_strips:
            block.via(VIA1, p.centre(k), y_in)
            in_x.append(p.centre(k))
        bar = gate_bar(block, p, +1)
        block.rect(METAL1, bar[2] - 0.02, bar[1], bar[2] + 0.4, bar[3])
        block.label(METAL1, f"goff{bit}", bar[2], bar[1], bar[2] + 0.4, bar[3])
        # gon has no device: a lone pin, as in the schematic
        block.rect(METAL2, bar[2] - 0.3, y_vdd + 0.7, bar[2] + 0.3, y_vdd + 1.3)
        block.label(METAL2, f"gon{bit}", bar[2] - 0.3, y_vdd + 0.7, bar[2] + 0.3, y_vdd + 1.3)
    block.ntap(x_left + 0.5, y_vdd - 0.3, x_right - 0.5, y_vdd + 0.3)
    block.rect(NWELL, x_left, y_switch - 0.5, x_right, y_vdd + 0.7)
    block.label(METAL1, "vdd", x_left + 0.5, y_vdd - 0.3, x_left + 1.1, y_vdd + 0.3)

    # Caps above the switches, every plate taken down in Metal3 to its net. Caps with the top
    # plate on out share one TopMetal1 bar (upper row); the others each have their own (lower row).
    def line(net, x, y_tab):
        """Metal3 from a cap's via stack at y_tab down to the net."""
        block.stack(x, y_tab, (VIA2, VIA3, VIA4))
        if net in ("in", "out"):
            y_end = y_in if net == "in" else y_out
            block.via(VIA2, x, y_end)
            (in_x if net == "in" else out_x).append(x)
        else:
            y_end = y_via
            if COLUMNS[s_column[net]][0] == net:  # a leg end at the top: onto its Metal1 stub
                block.stack(x, y_via, (VIA1, VIA2))
        block.rect(METAL3, x - 0.15, y_end, x + 0.15, y_tab)

    def cap_with_tab(side, x, y_centre, y_tab):
        """cap_cmim centred at (x, y_centre), its bottom plate carried down to a stack at y_tab."""
        cap = block.kit_cell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
        x0, y0 = snap(x - side / 2), snap(y_centre - side / 2)
        block.place(cap, x0, y0)
        block.rect(METAL5, x - 0.3, y_tab - 0.3, x + 0.3, y0 - 0.5)

    def top_plate_tap(x, y_centre, y_tab):
        """TopVia1 on a Metal5 island reaching down to a stack at y_tab."""
        block.rect(METAL5, x - 0.45, y_tab - 0.3, x + 0.45, y_centre + 0.45)
        block.rect(TOPVIA1, x - 0.21, y_centre - 0.21, x + 0.21, y_centre + 0.21)

    column_x = {net: centre[i] for net, i in s_column.items()}
    y_tab_lower = y_vdd + 2.0
    y_caps_lower = y_tab_lower + 2.6
    for top_net, bottom_net, side in (c for c in CAPS if c[0] != "out"):
        x_top = column_x[top_net]
        x_bottom = x_top + 2.6
        cap_with_tab(side, x_bottom, y_caps_lower, y_tab_lower)
        line(bottom_net, x_bottom, y_tab_lower)
        top_plate_tap(x_top, y_caps_lower, y_tab_lower)
        line(top_net, x_top, y_tab_lower)
        block.rect(TOPMETAL1, x_top - 0.82, y_caps_lower - 0.82, x_bottom + max(side / 2, 0.82), y_caps_lower + 0.82)
    y_tab_upper = y_caps_lower + 2.0
    y_caps_upper = y_tab_upper + 2.6
    x_out_tap = centre[4] + 0.7  # between units 4 and 5, clear of the lower row and the switches
    track_x = {"in": centre[6] + 0.7}
    x_right_edge = x_out_tap
    for top_net, bottom_net, side in (c for c in CAPS if c[0] == "out"):
        x = track_x[bottom_net] if bottom_net in track_x else column_x[bottom_net]
        cap_with_tab(side, x, y_caps_upper, y_tab_upper)
        line(bottom_net, x, y_tab_upper)
        x_right_edge = max(x_right_edge, x + max(side / 2, 0.82))
    top_plate_tap(x_out_tap, y_caps_upper, y_tab_upper)
    line("out", x_out_tap, y_tab_upper)
    block.rect(TOPMETAL1, x_out_tap - 0.82, y_caps_upper - 0.82, x_right_edge, y_caps_upper + 0.82)

    # tracks
    block.rect(METAL2, min(out_x) - 0.3, y_out - 0.25, max(out_x) + 0.3, y_out + 0.25)
    block.rect(METAL2, min(in_x) - 0.3, y_in - 0.25, max(in_x) + 0.3, y_in + 0.25)
    block.label(METAL2, "out", min(out_x) - 0.3, y_out - 0.25, min(out_x) + 0.3, y_out + 0.25)
    block.label(METAL2, "in", min(in_x) - 0.3, y_in - 0.25, min(in_x) + 0.3, y_in + 0.25)
    return block


if __name__ == "__main__":
    kit.run(draw)
