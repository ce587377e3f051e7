#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render_png.py
# Small PNG pictures of the drawn cells
# ------------------------------------------------------------------------------

# Runs under $PYTHON_EXE, whose Python has the klayout module.

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                    / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the kit cells' own text and marker layers clutter a small picture
HIDDEN = {(51, 0), (63, 0), (26, 0), (52, 0)}


def render(gds, png, width, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("cell-box-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = db.DBox(*window) if window else view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="PNG pictures of GDS cells")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.window)


if __name__ == "__main__":
    main()
