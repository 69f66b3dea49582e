#!/usr/bin/env python3
"""Layout of tia_stages on IHP SG13G2, from the kit's PCells.

Run: python3 layout/tia_stages.py --out build/gds [--png doc]
"""
import kit
from kit import (METAL1, METAL2, METAL3, NWELL, VIA1, VIA2, Block, extend, gate_bar, snap, tap_strips)


def draw():
    """tia_stages: the input array in common centroid, cascodes and loads."""
    # Sizes of circuit/tia_stages.spice: total width and length in um, fingers
    SIZES = {
        "M1": (34.0, 0.13, 16),   # signal input, drawn as four units A
        "M1R": (17.0, 0.13, 8),   # replica input, drawn as two units B
        "M2": (48.0, 0.13, 24),   # signal cascode
        "M2R": (24.0, 0.13, 12),  # replica cascode
        "M3": (80.0, 0.20, 16),   # signal load
        "M3R": (40.0, 0.20, 8),   # replica load
    }
    block = Block("tia_stages")
    w1, l1, ng1 = SIZES["M1"]
    w1r, l1r, ng1r = SIZES["M1R"]
    unit_a = (w1 / 4, l1, ng1 // 4)
    unit_b = (w1r / 2, l1r, ng1r // 2)
    if unit_a != unit_b:
        raise SystemExit(f"common-centroid units differ: A {unit_a}, B {unit_b}")

    # Input array, one row: dummy, A B A A B A, dummy
    order = "DABAABAD"
    pitch = 3.0
    units = [(kind, block.mos("nmos", *unit_a, i * pitch, 0.0)) for i, kind in enumerate(order)]
    top = units[0][1].y1
    x_strap = units[0][1].x0 - 0.8  # vss strap up the left edge
    vss_rail = (-1.20, -0.50)
    block.ptap(x_strap, -1.10, units[-1][1].x1, -0.60)
    block.rect(METAL1, x_strap, vss_rail[0], units[-1][1].x1, vss_rail[1])
    d1r_y, d1_y = snap(top * 0.25), snap(top * 0.75)
    inr_y, in_y = top + 1.0, top + 2.3  # 0.8 um apart, to keep in off inr
    for kind, unit in units:
        extend(block, unit, unit.sources, vss_rail[1])
        bar = gate_bar(block, unit, +1)
        mid = (bar[0] + bar[2]) / 2
        if kind == "D":  # dummy: gate, drains and sources on vss
            extend(block, unit, unit.drains, vss_rail[1])
            extend(block, unit, range(len(unit.strips)), bar[1] + 0.01)
            block.rect(METAL1, unit.strips[0][0], bar[1], unit.strips[-1][1], bar[3])
        elif kind == "A":
            tap_strips(block, unit, unit.drains, d1_y)
            block.rect(METAL1, mid - 0.145, bar[1], mid + 0.145, in_y + 0.145)
            block.via(VIA1, mid, in_y)
        else:
            tap_strips(block, unit, unit.drains, d1r_y)
            block.rect(METAL1, mid - 0.145, bar[1], mid + 0.145, inr_y + 0.145)
            block.via(VIA1, mid, inr_y)
    array_x0, array_x1 = units[1][1].x0, units[-2][1].x1
    block.rect(METAL2, array_x0, d1_y - 0.30, array_x1, d1_y + 0.30)
    block.rect(METAL2, array_x0, d1r_y - 0.30, array_x1, d1r_y + 0.30)
    block.rect(METAL2, units[0][1].x0, in_y - 0.25, array_x1, in_y + 0.25)
    block.rect(METAL2, array_x0, inr_y - 0.25, units[-1][1].x1, inr_y + 0.25)
    block.label(METAL2, "in", units[0][1].x0, in_y - 0.25, units[0][1].x0 + 0.5, in_y + 0.25)
    block.label(METAL2, "inr", units[-1][1].x1 - 0.5, inr_y - 0.25, units[-1][1].x1, inr_y + 0.25)
    block.label(METAL1, "vss", units[0][1].x0, vss_rail[0], units[0][1].x0 + 0.5, vss_rail[1])

    # Cascodes, gates at the top: sources down to a d1 rail in Metal1, drains out in Metal2
    w2, l2, ng2 = SIZES["M2"]
    w2r, l2r, ng2r = SIZES["M2R"]
    yc = in_y + 1.5
    m2 = block.mos("nmos", w2, l2, ng2, 0.6, yc)
    m2r = block.mos("nmos", w2r, l2r, ng2r, m2.x1 + 1.2, yc)
    cascode_top = max(m2.y1, m2r.y1)
    source_rail = (yc - 0.8, yc - 0.3)
    for dev in (m2, m2r):
        extend(block, dev, dev.sources, source_rail[1])
        block.rect(METAL1, dev.x0, source_rail[0], dev.x1, source_rail[1])
        y = (dev.y0 + dev.y1) / 2
        tap_strips(block, dev, dev.drains, y)
        block.rect(METAL2, dev.x0, y - 0.30, dev.x1, y + 0.30)
        gate_bar(block, dev, +1)
    block.rect(METAL1, m2.x0, cascode_top + 0.20, m2r.x1, cascode_top + 0.46)
    block.label(METAL1, "vcas", m2.x0, cascode_top + 0.20, m2.x0 + 0.5, cascode_top + 0.46)

    # Substrate tie above the cascodes, strapped to the array's tie at the left edge
    tie_y = (cascode_top + 0.75, cascode_top + 1.15)
    block.ptap(x_strap, tie_y[0], m2r.x1, tie_y[1])
    block.rect(METAL1, x_strap, vss_rail[0], x_strap + 0.4, tie_y[1])

    # Ties between rows in Metal3
    def riser(x, y0, y1, rail=False):
        block.via(VIA2, x, y0)
        block.rect(METAL3, x - 0.25, y0 - 0.29, x + 0.25, y1 + 0.29)
        if rail:  # onto the d1 rail in Metal1
            block.stack(x, y1, (VIA1, VIA2), across=True)
        else:
            block.via(VIA2, x, y1)

    rail_y = sum(source_rail) / 2
    riser((m2.x0 + m2.x1) / 2 - 2.0, d1_y, rail_y, rail=True)
    riser((m2.x0 + m2.x1) / 2 + 2.0, d1_y, rail_y, rail=True)
    riser((m2r.x0 + m2r.x1) / 2, d1r_y, rail_y, rail=True)

    # PMOS loads in one NWell, gates at the bottom: sources vdd, drains out
    w3, l3, ng3 = SIZES["M3"]
    w3r, l3r, ng3r = SIZES["M3R"]
    yp = cascode_top + 2.4
    m3 = block.mos("pmos", w3, l3, ng3, (m2.x0 + m2.x1) / 2 - 0.3 * ng3 - 0.2, yp)
    m3r = block.mos("pmos", w3r, l3r, ng3r, (m2r.x0 + m2r.x1) / 2 - 0.3 * ng3r - 0.2, yp)
    load_top = max(m3.y1, m3r.y1)
    vdd_rail = (load_top + 0.6, load_top + 1.3)
    for dev in (m3, m3r):
        gate_bar(block, dev, -1)
        extend(block, dev, dev.sources, vdd_rail[0])
        y = dev.y0 + (dev.y1 - dev.y0) * 0.5
        tap_strips(block, dev, dev.drains, y)
        block.rect(METAL2, dev.x0, y - 0.30, dev.x1, y + 0.30)
    block.rect(METAL1, m3.x0, yp - 0.46, m3r.x1, yp - 0.20)
    block.label(METAL1, "vbp", m3.x0, yp - 0.46, m3.x0 + 0.5, yp - 0.20)
    well_x0, well_x1 = min(m3.x0, m3r.x0) - 0.6, max(m3.x1, m3r.x1) + 0.6
    block.ntap(well_x0 + 0.3, vdd_rail[0] + 0.1, well_x1 - 0.3, vdd_rail[1] - 0.1)
    block.rect(METAL1, well_x0 + 0.3, vdd_rail[0], well_x1 - 0.3, vdd_rail[1])
    block.rect(NWELL, well_x0, yp - 0.7, well_x1, vdd_rail[1] + 0.3)
    block.label(METAL1, "vdd", well_x0 + 0.3, vdd_rail[0], well_x0 + 0.8, vdd_rail[1])
    riser((m3.x0 + m3.x1) / 2, (m2.y0 + m2.y1) / 2, (m3.y0 + m3.y1) / 2)
    riser((m3r.x0 + m3r.x1) / 2, (m2r.y0 + m2r.y1) / 2, (m3r.y0 + m3r.y1) / 2)
    y = yp + (m3.y1 - m3.y0) * 0.5
    block.label(METAL2, "out", m3.x0, y - 0.30, m3.x0 + 0.5, y + 0.30)
    y = yp + (m3r.y1 - m3r.y0) * 0.5
    block.label(METAL2, "outr", m3r.x1 - 0.5, y - 0.30, m3r.x1, y + 0.30)
    return block


if __name__ == "__main__":
    kit.run(draw)
