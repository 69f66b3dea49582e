"""Generates doc/tia_stages_layout.png and doc/rf_array_layout.png from build/gds, in the kit's layer colours.

Run after layout/draw_core.py: python3 scripts/layout_png.py
"""
import argparse
import os
import pathlib
import sys

import klayout.lay as klay

CELLS = ("tia_stages", "rf_array")
LIMIT_BYTES = 150_000


def render(gds, png, layer_props, width):
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_props))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    args = parser.parse_args()
    layer_props = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for cell in CELLS:
        gds = pathlib.Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"{gds}: missing; run layout/draw_core.py first")
        png = pathlib.Path(args.out) / f"{cell}_layout.png"
        for width in (1000, 800, 600):  # the first picture under the size limit
            render(gds, png, layer_props, width)
            if png.stat().st_size <= LIMIT_BYTES:
                break
        else:
            sys.exit(f"{png}: over {LIMIT_BYTES} bytes")
        print(f"{png}: {png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
