#!/usr/bin/env python3
"""Floor plan of the core: tia_stages and rf_array on IHP SG13G2.

Devices are the kit's PCells (KLayout library SG13_dev), each made once and flattened into
a cell of its own; gdstk places them and draws the taps, straps and labels.
Run: python3 layout/draw_core.py --out build/gds
"""
import argparse
import os
import pathlib
import sys

import gdstk
import klayout.db as kdb

GRID = 0.005

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
EXTBLOCK = (111, 0)

VIA_BELOW = {VIA1: METAL1, VIA2: METAL2, VIA3: METAL3, VIA4: METAL4}
VIA_ABOVE = {VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5}


def snap(value):
    return round(value / GRID) * GRID


def load_kit():
    """Register the kit's PCell library SG13_dev in this interpreter."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    klayout_python = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.modules.setdefault("pya", kdb)
    sys.path.insert(0, str(klayout_python))
    sys.path.insert(0, str(klayout_python / "pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


class Block:
    """One top cell: kit devices as references, taps and wiring as polygons."""

    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.devices = {}

    # primitives
    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def via(self, cut, x, y, across=False):
        """One 0.19 um cut with a pad of 0.15 um2 on the metal below and above (M2.d)."""
        half_w, half_h = (0.29, 0.13) if across else (0.13, 0.29)
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (VIA_BELOW[cut], VIA_ABOVE[cut]):
            self.rect(metal, x - half_w, y - half_h, x + half_w, y + half_h)

    def stack(self, x, y, cuts, across=False):
        for cut in cuts:
            self.via(cut, x, y, across)

    def label(self, metal, name, x0, y0, x1, y1):
        """Port: a pin shape and its text on the metal, in the top cell."""
        self.rect((metal[0], 2), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=metal[0], texttype=25))

    def contacts_row(self, x0, x1, y, pitch=0.36):
        """Contacts of 0.16 um along a row centred on y, inside x0..x1."""
        count = max(1, int((x1 - x0 - 0.16) / pitch) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            cx = snap(start + i * pitch)
            self.rect(CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)

    # taps
    def ptap(self, x0, y0, x1, y1):
        """Substrate tie: p+ Activ strip with contacts under Metal1."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts_row(x0 + 0.07, x1 - 0.07, (y0 + y1) / 2)
        self.rect(METAL1, x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        """Well tie: n+ Activ strip with contacts under Metal1; the NWell is drawn by the caller."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.contacts_row(x0 + 0.07, x1 - 0.07, (y0 + y1) / 2)
        self.rect(METAL1, x0, y0, x1, y1)

    # kit devices
    def kit_cell(self, pcell, params):
        """The kit's PCell, flattened into a cell of its own (made once for each parameter set)."""
        key = (pcell, tuple(sorted(params.items())))
        if key in self.devices:
            return self.devices[key]
        layout = kdb.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        made = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if made is None:
            raise SystemExit(f"PCell {pcell} {params}: not made")
        name = f"{self.name}_{pcell}_{len(self.devices)}"
        cell = gdstk.Cell(name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 2 or info.layer == 63:  # pins and text belong to the top cell
                continue
            region = kdb.Region(made.begin_shapes_rec(index)).merged()
            for polygon in region.each():
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.devices[key] = cell
        return cell

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def mos(self, kind, w, l, ng, x, y):
        """A multi-finger MOS at (x, y); returns its source/drain strips and gates."""
        cell = self.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        self.place(cell, x, y)
        return Mos(cell, snap(x), snap(y), w / ng)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(path)


class Mos:
    """Geometry of a placed MOS PCell: strip k is the k-th source/drain column from the left."""

    def __init__(self, cell, x, y, finger):
        self.y0 = y
        self.y1 = snap(y + finger)
        metal = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL1)
        poly = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY)
        self.strips = [(x + a[0], x + b[0]) for a, b in metal]
        self.gates = [(x + a[0], x + b[0]) for a, b in poly]
        self.x0 = self.strips[0][0] - 0.07
        self.x1 = self.strips[-1][1] + 0.07

    def centre(self, k):
        return (self.strips[k][0] + self.strips[k][1]) / 2

    @property
    def sources(self):
        return list(range(0, len(self.strips), 2))

    @property
    def drains(self):
        return list(range(1, len(self.strips), 2))


def gate_bar(block, mos, side):
    """Poly bar over every finger end on one side (+1 top, -1 bottom), contacted under a Metal1 bar.

    Returns the Metal1 bar as (x0, y0, x1, y1)."""
    edge = mos.y1 if side > 0 else mos.y0
    centres = [(a + b) / 2 for a, b in mos.gates]
    x0, x1 = centres[0] - 0.15, centres[-1] + 0.15
    block.rect(GATPOLY, x0, edge + side * 0.10, x1, edge + side * 0.48)
    for cx in centres:
        block.rect(CONT, cx - 0.08, edge + side * 0.25, cx + 0.08, edge + side * 0.41)
    bar = (x0 - 0.01, min(edge + side * 0.20, edge + side * 0.46), x1 + 0.01, max(edge + side * 0.20, edge + side * 0.46))
    block.rect(METAL1, *bar)
    return bar


def extend(block, mos, strips, y):
    """Carry the chosen source/drain strips in Metal1 from the device edge to y."""
    for k in strips:
        a, b = mos.strips[k]
        block.rect(METAL1, a, mos.y0 if y < mos.y0 else mos.y1, b, y)


def tap_strips(block, mos, strips, y):
    """Via1 on the chosen strips at height y."""
    for k in strips:
        block.via(VIA1, mos.centre(k), y)


def draw_tia_stages():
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


def draw_rf_array():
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

    # Joins between neighbours at each end
    for side, y_head in ((0, y_top_head), (1, y_bottom_head)):
        i = 0
        while i < len(COLUMNS):
            j = i
            while j + 1 < len(COLUMNS) and COLUMNS[j + 1][side] == COLUMNS[i][side]:
                j += 1
            if j > i:
                block.rect(METAL1, xs[i] + 0.02, y_head - 0.15, xs[j] + w - 0.02, y_head + 0.15)
            i = j + 1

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args()
    load_kit()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_tia_stages, draw_rf_array):
        block = draw()
        block.write(out / f"{block.name}.gds")
        print(f"{block.name}: {out / (block.name + '.gds')}")


if __name__ == "__main__":
    main()
