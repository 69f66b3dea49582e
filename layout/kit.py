"""What the layout scripts share: the kit's PCells, shapes, port labels, the picture.

Devices are the kit's PCells (KLayout library SG13_dev), each made once and flattened into
a cell of its own; gdstk places them and draws the taps, straps and labels. Each block's
script (layout/CELL.py) has a draw() that returns its Block, and ends in run(draw).
"""
import argparse
import atexit
import os
import pathlib
import shutil
import sys
import tempfile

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
    # The library writes and deletes fixed names in the temporary folder on import, so two layout
    # scripts at once (the faults' builds) break each other: give this process a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="pycells_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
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


def gate_bar(block, mos, side, gates=None, edge=None):
    """Poly bar over the chosen finger ends (default all) on one side (+1 top, -1 bottom), contacted
    under a Metal1 bar; a bar raised above the device (edge) takes the gates' poly up to it.

    Returns the Metal1 bar as (x0, y0, x1, y1)."""
    gates = range(len(mos.gates)) if gates is None else gates
    edge = (mos.y1 if side > 0 else mos.y0) if edge is None else edge
    centres = [sum(mos.gates[k]) / 2 for k in gates]
    x0, x1 = centres[0] - 0.15, centres[-1] + 0.15
    for k in gates if side > 0 and edge > mos.y1 else ():
        block.rect(GATPOLY, mos.gates[k][0], mos.y1, mos.gates[k][1], edge + 0.12)
    block.rect(GATPOLY, x0, edge + side * 0.10, x1, edge + side * 0.48)
    for cx in centres:
        block.rect(CONT, cx - 0.08, edge + side * 0.25, cx + 0.08, edge + side * 0.41)
    bar = (x0 - 0.01, min(edge + side * 0.20, edge + side * 0.46), x1 + 0.01, max(edge + side * 0.20, edge + side * 0.46))
    block.rect(METAL1, *bar)
    return bar


def extend(block, mos, strips, y):
    """Carry the chosen source/drain strips in Metal1 from the device's middle to y.

    From the middle, since the strips of fingers under about 0.3 um start 20 nm inside the edge."""
    for k in strips:
        a, b = mos.strips[k]
        block.rect(METAL1, a, (mos.y0 + mos.y1) / 2, b, y)


def tap_strips(block, mos, strips, y):
    """Via1 on the chosen strips at height y."""
    for k in strips:
        block.via(VIA1, mos.centre(k), y)


def resistor(block, kind, w, l, x, y):
    """An rppd, rhigh or rsil unit at (x, y), body along y; its two Metal1 heads, bottom first.

    The PCell carries the EXTBlock (and for rhigh the nSD) that Magic needs to extract it."""
    cell = block.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u"})
    block.place(cell, x, y)
    heads = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL1),
                   key=lambda box: box[0][1])
    return [(x + a[0], y + a[1], x + b[0], y + b[1]) for a, b in heads]


def join_ends(block, columns, xs, width, y_heads):
    """Metal1 joins between neighbouring resistor units whose ends share a net.

    columns: (net at the top end, net at the bottom end) of each unit, left to right; xs: the
    units' left edges; y_heads: the heights of the top and the bottom heads."""
    for side, y_head in enumerate(y_heads):
        i = 0
        while i < len(columns):
            j = i
            while j + 1 < len(columns) and columns[j + 1][side] == columns[i][side]:
                j += 1
            if j > i:
                block.rect(METAL1, xs[i] + 0.02, y_head - 0.15, xs[j] + width - 0.02, y_head + 0.15)
            i = j + 1


def render(gds, png, width):
    """Picture of a GDS in the kit's layer colours."""
    import klayout.lay as klay

    layer_props = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_props))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


PICTURE_BYTES = 150_000


def picture(gds, png):
    """The widest picture under PICTURE_BYTES."""
    for width in (1000, 800, 600, 400):
        render(gds, png, width)
        if png.stat().st_size <= PICTURE_BYTES:
            return
    raise SystemExit(f"{png}: over {PICTURE_BYTES} bytes")


def run(draw):
    """Command line of a block's script: draw, write build/gds/CELL.gds, and its picture on request."""
    parser = argparse.ArgumentParser(description=draw.__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for the GDS file")
    parser.add_argument("--png", help="folder for the picture (doc/CELL_layout.png)")
    args = parser.parse_args()
    load_kit()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    block = draw()
    gds = out / f"{block.name}.gds"
    block.write(gds)
    print(f"{block.name}: {gds}")
    if args.png:
        png = pathlib.Path(args.png) / f"{block.name}_layout.png"
        picture(gds, png)
        print(f"{block.name}: {png} ({png.stat().st_size} bytes)")
