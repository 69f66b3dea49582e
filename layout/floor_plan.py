#!/usr/bin/env python3
"""Floor plan of postdiode_tia: the six drawn blocks and the decoder's area in the macro's outline.

Places build/gds/CELL.gds at the positions below (no wiring between blocks), writes
build/gds/postdiode_tia_floor_plan.gds and prints each block's area, the outline, and the length
and capacitance of each net between blocks: the half perimeter of the box round its ports'
labels and its pins on the macro's edge, at WIRE_CAPACITANCE. circuit/postdiode_tia.spice
takes its estimated loads from this table.
Run after the layout scripts: python3 layout/floor_plan.py [--png doc]
"""
import argparse
import math
import os
import pathlib
import re

import gdstk

import kit

# lower-left corner of each block in um, and its rotation in degrees. The core's column stands at
# the loop's signal pins (its right edge); the bias block, whose nets are DC, sits above the loop.
PLACES = {
    "offset_loop": (0.0, 0.0, 0),
    "replica_rf": (121.7, 22.0, 0),     # inr and outr between the loop's and the stages'
    "offset_dac": (121.7, 92.5, 180),   # turned: in and inr at its left end, by the loop's edge
    "tia_stages": (121.7, 101.0, 0),    # out level with the loop's out
    "rf_array": (121.7, 121.1, 0),
    "bias_mirror": (0.0, 167.5, 0),
}
MARGIN = 5.0
# Metal2 or Metal3 of 0.5 um over substrate with both fringes, fF/um
WIRE_CAPACITANCE = 0.1
# standard-cell area over placement density, in rows of the kit's cells, for the decoder's region
DECODER_DENSITY = 0.5
CELL_ROW = 3.78
# nets between blocks, and those with a pin on the macro's right edge (the photodiode's pad and
# the post-amplifier lie outside it), level with the middle of the net's ports
NETS = {
    "in": ("right",),
    "out": ("right",),
    "outb": ("right",),
    "inr": (),
    "outr": (),
    "vbp": (),
    "vcas": (),
    "vbn": (),
}
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def decoder_area(netlist):
    """Standard-cell area of the mapped decoder, um2, from the kit's typical Liberty."""
    liberty = (pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text()
    areas = dict(re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)", liberty))
    total = 0.0
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1] in areas:
            total += float(areas[fields[-1]])
    if total == 0.0:
        raise SystemExit(f"{netlist}: no kit cell found")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn blocks")
    parser.add_argument("--decoder", default="build/circuit/trim_decoder.spice", help="mapped decoder")
    parser.add_argument("--png", help="folder for the picture (doc/floor_plan.png)")
    args = parser.parse_args()
    top = gdstk.Cell("postdiode_tia_floor_plan")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pins = {net: [] for net in NETS}
    boxes = {}
    for name, (x, y, rotation) in PLACES.items():
        cell = gdstk.read_gds(pathlib.Path(args.gds) / f"{name}.gds").top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        width, height = x1 - x0, y1 - y0

        def placed(point):
            """A point of the cell, in the macro, with the cell's lower-left corner at (x, y)."""
            px, py = point[0] - x0, point[1] - y0
            return (x + width - px, y + height - py) if rotation == 180 else (x + px, y + py)

        origin = placed((0.0, 0.0))
        top.add(gdstk.Reference(cell, origin, rotation=math.radians(rotation)))
        library.add(*cell.dependencies(True), cell)
        boxes[name] = (x, y, x + width, y + height)
        for label in cell.labels:
            if label.text in pins:
                pins[label.text].append(placed(label.origin))
    left = min(box[0] for box in boxes.values()) - MARGIN
    right = max(box[2] for box in boxes.values()) + MARGIN
    bottom = min(box[1] for box in boxes.values()) - MARGIN
    top_edge = max(box[3] for box in boxes.values()) + MARGIN
    # the decoder's region along the top edge, away from the photodiode's pad
    cells = decoder_area(args.decoder)
    height = math.ceil(cells / DECODER_DENSITY / (right - left - 2 * MARGIN) / CELL_ROW) * CELL_ROW
    boxes["trim_decoder"] = (left + MARGIN, top_edge, right - MARGIN, top_edge + height)
    top_edge += height + MARGIN
    top.add(gdstk.rectangle(boxes["trim_decoder"][:2], boxes["trim_decoder"][2:], layer=189, datatype=4))
    top.add(gdstk.rectangle((left, bottom), (right, top_edge), layer=189, datatype=0))  # prBoundary
    library.add(top)
    gds = pathlib.Path(args.gds) / "postdiode_tia_floor_plan.gds"
    library.write_gds(gds)

    print(f"outline: {right - left:.1f} x {top_edge - bottom:.1f} um, {(right - left) * (top_edge - bottom):.0f} um2")
    print(f"decoder: {cells:.0f} um2 of kit cells")
    print("| Block | Width, um | Height, um | Area, um2 |")
    for name, (x0, y0, x1, y1) in boxes.items():
        print(f"| {name} | {x1 - x0:.1f} | {y1 - y0:.1f} | {(x1 - x0) * (y1 - y0):.0f} |")
    print("| Net | Ports | Length, um | Load, fF |")
    for net, edges in NETS.items():
        points = list(pins[net])
        if not points:
            raise SystemExit(f"net {net}: no port label found")
        middle_y = sum(p[1] for p in points) / len(points)
        points += [(right, middle_y) for edge in edges]
        if len(points) < 2:
            raise SystemExit(f"net {net}: {len(points)} pin found")
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        length = max(xs) - min(xs) + max(ys) - min(ys)
        print(f"| {net} | {len(points)} | {length:.0f} | {length * WIRE_CAPACITANCE:.1f} |")
    if args.png:
        png = pathlib.Path(args.png) / "floor_plan.png"
        kit.picture(gds, png)
        print(f"{png}: {png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
