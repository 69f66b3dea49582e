#!/usr/bin/env python3
"""Layout of replica_rf on IHP SG13G2, from the kit's PCells.

Run: python3 layout/replica_rf.py --out build/gds [--png doc]
"""
import kit
from kit import (EXTBLOCK, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                 Block, join_ends, snap)


def draw():
    """replica_rf: replica feedback, dummy input cap and output low-pass, rppd units as in rf_array."""
    # Sizes of circuit/replica_rf.spice, in um. Every rppd unit 0.5 um wide with its body along y
    # at rf_array's pitch, so the replica tracks the signal array over process.
    FEEDBACK = (0.5, 7.62)  # rf_array's unit
    LOWPASS = (0.5, 19.2)
    CAPS = {"cf": 2.72, "cin": 9.1, "cl": 36.5}  # cap_cmim sides: damping, dummy input, low-pass
    # Units left to right as (net at the top end, net at the bottom end); neighbours that share
    # an end net are joined there in Metal1. Four strings of two and one of three, from outr to inr.
    FEEDBACK_COLUMNS = [
        ("vss", "vss"),                                       # dummy
        ("outr", "rf1"), ("inr", "rf1"), ("inr", "rf2"), ("outr", "rf2"),
        ("outr", "rf3"), ("inr", "rf3"), ("inr", "rf4"), ("outr", "rf4"),
        ("outr", "rf5a"), ("rf5b", "rf5a"), ("rf5b", "inr"),  # inr in Metal3 from the bottom
        ("vss", "vss"),                                       # dummy
    ]
    LOWPASS_COLUMNS = [
        ("vss", "vss"),                                       # dummy
        ("outr", "l1"), ("l2", "l1"), ("l2", "l3"), ("l4", "l3"), ("l4", "l5"), ("outb", "l5"),
        ("vss", "vss"),                                       # dummy
    ]

    block = Block("replica_rf")
    pitch = 1.4
    w, l_feedback = FEEDBACK
    l_lowpass = LOWPASS[1]
    y_lowpass = l_feedback - l_lowpass  # the low-pass row hangs down; the tops line up
    x_lowpass = 24.8  # leaves the gap for the damping cap
    unit = block.kit_cell("rppd", {"w": f"{w:g}u", "l": f"{l_feedback:g}u"})
    heads = sorted(p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == METAL1)
    y_bottom_head, y_top_head = [(a[1] + b[1]) / 2 for a, b in heads]
    y_vss = y_lowpass + y_bottom_head - 1.2  # substrate tie under both rows
    y_outr = l_feedback + 1.1
    y_inr = y_outr + 1.5
    y_tab = y_bottom_head - 1.3  # cap taps under the feedback row
    ends = {}  # net: x of each top end that goes to a track

    def stub(x, y_from, y_to, half=0.13):
        block.rect(METAL1, x - half, min(y_from, y_to), x + half, max(y_from, y_to))

    def row(columns, x0, length):
        """One row of units at rf_array's pitch, joins and dummies; returns unit centres and left edges."""
        y0 = l_feedback - length  # tops in line
        unit = block.kit_cell("rppd", {"w": f"{w:g}u", "l": f"{length:g}u"})
        xs = [x0 + i * pitch for i in range(len(columns))]
        for x in xs:
            block.place(unit, x, y0)
            block.rect(EXTBLOCK, x - 0.2, y0, x + w + 0.2, y0 + length)  # so that Magic extracts rppd
        join_ends(block, columns, xs, w, (y_top_head, y0 + y_bottom_head))
        centre = [x + w / 2 for x in xs]
        for i, (top, bottom) in enumerate(columns):
            if top == "vss":  # dummy: both heads to the tie, the top one down its outer side
                stub(centre[i], y0 + y_bottom_head, y_vss)
                x_side = xs[i] - 0.45 if i == 0 else xs[i] + w + 0.45
                block.rect(METAL1, centre[i], y_top_head - 0.15, x_side, y_top_head + 0.15)
                block.rect(METAL1, x_side - 0.15, y_vss, x_side + 0.15, y_top_head + 0.15)
            elif top in ("outr", "inr", "outb"):
                ends.setdefault(top, []).append(centre[i])
        return centre, xs

    centre, xs = row(FEEDBACK_COLUMNS, 0.0, l_feedback)
    lowpass_centre, lowpass_xs = row(LOWPASS_COLUMNS, x_lowpass, l_lowpass)
    x_left, x_right = xs[0] - 0.9, lowpass_xs[-1] + w + 0.9
    block.ptap(x_left, y_vss - 0.3, x_right, y_vss + 0.3)
    block.label(METAL1, "vss", x_left, y_vss - 0.3, x_left + 0.6, y_vss + 0.3)

    # Top ends onto the tracks
    for net, y in (("outr", y_outr), ("inr", y_inr)):
        for x in ends[net]:
            stub(x, y_top_head, y + 0.29)
            block.via(VIA1, x, y)

    def cap(side, x0, y0):
        """cap_cmim with its lower left corner at (x0, y0); returns its centre."""
        block.place(block.kit_cell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}), x0, y0)
        return snap(x0 + side / 2), snap(y0 + side / 2)

    def top_plate(x, y, y_stack, x_cap, y_cap):
        """TopVia1 on a Metal5 island at (x, y), the island reaching a stack at y_stack, and a
        TopMetal1 bar from it to the cap's centre."""
        block.rect(METAL5, x - 0.45, min(y, y_stack) - 0.45, x + 0.45, max(y, y_stack) + 0.45)
        block.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        block.rect(TOPMETAL1, min(x, x_cap) - 0.82, min(y, y_cap) - 0.82, max(x, x_cap) + 0.82, max(y, y_cap) + 0.82)
        block.stack(x, y_stack, (VIA2, VIA3, VIA4))

    def bottom_plate(x, y_from, y_stack, cuts=(VIA2, VIA3, VIA4)):
        """Metal5 tab from a bottom plate's edge at y_from to a stack at y_stack."""
        block.rect(METAL5, x - 0.3, min(y_from, y_stack) - 0.3, x + 0.3, max(y_from, y_stack) + 0.3)
        block.stack(x, y_stack, cuts, across=True)

    # Damping cap in the gap between the rows: top plate on the outr track, bottom on the inr track
    side = CAPS["cf"]
    x_cf, y_cf = cap(side, 20.5, y_outr - 1.1 - 0.6 - side)
    top_plate(19.0, y_cf, y_outr, x_cf, y_cf)
    bottom_plate(x_cf, y_cf + side / 2 + 0.6, y_inr)
    ends["inr"].append(x_cf)
    ends["outr"].append(19.0)

    # Dummy input cap under the feedback row: top plate to inr up over the unit whose bottom
    # end is inr, bottom plate onto the tie
    side = CAPS["cin"]
    x_inr = centre[11]
    x_cin, y_cin = cap(side, x_inr - 1.6 - side, y_tab - 1.3 - side)
    top_plate(x_inr, y_cin, y_tab, x_cin, y_cin)
    block.stack(x_inr, y_bottom_head, (VIA1, VIA2))
    block.rect(METAL3, x_inr - 0.15, y_tab, x_inr + 0.15, y_inr)
    block.via(VIA2, x_inr, y_inr)
    bottom_plate(x_cin, y_cin - side / 2 - 0.6, y_vss, (VIA1, VIA2, VIA3, VIA4))

    # Low-pass cap over everything: top plate to outb's end, bottom plate to the left dummy's strap
    side = CAPS["cl"]
    y_island = y_inr + 0.8
    x_cl, y_cl = cap(side, 0.0, y_island + 0.45 + 0.55 + 0.6)
    x_outb = ends["outb"][0]
    stub(x_outb, y_top_head, y_island)
    block.rect(METAL5, x_outb - 0.45, y_island - 0.45, x_outb + 0.45, y_island + 0.45)
    block.rect(TOPVIA1, x_outb - 0.21, y_island - 0.21, x_outb + 0.21, y_island + 0.21)
    block.rect(TOPMETAL1, x_outb - 0.82, y_island - 0.82, x_outb + 0.82, y_cl - side / 2 + 1.0)
    block.stack(x_outb, y_island, (VIA1, VIA2, VIA3, VIA4))
    block.rect(METAL2, x_outb - 0.3, y_island - 0.3, x_outb + 0.3, y_island + 0.3)
    block.label(METAL2, "outb", x_outb - 0.3, y_island - 0.3, x_outb + 0.3, y_island + 0.3)
    x_strap = xs[0] - 0.45
    block.rect(METAL1, x_strap - 0.15, y_top_head, x_strap + 0.15, y_island + 0.3)
    block.stack(x_strap, y_island, (VIA1,))
    bottom_plate(x_strap, y_cl - side / 2 - 0.6, y_island, (VIA2, VIA3, VIA4))

    # Tracks
    for net, y in (("outr", y_outr), ("inr", y_inr)):
        x0, x1 = min(ends[net]) - 0.3, max(ends[net]) + 0.3
        block.rect(METAL2, x0, y - 0.25, x1, y + 0.25)
        block.label(METAL2, net, x0, y - 0.25, x0 + 0.6, y + 0.25)
    return block


if __name__ == "__main__":
    kit.run(draw)
