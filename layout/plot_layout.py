#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layout.py   PNG picture of a drawn cell
# ------------------------------------------------------------------
"""Draw a GDS cell with the kit's layer colours into a small PNG.

The picture is generated, never edited by hand. Run it under the Python
that carries KLayout's module ($PYTHON_EXE on the design machines).

Usage: plot_layout.py GDS CELL PNG [WIDTH]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers drawn, as GDS layer/datatype; implants and markers are left out
# so that the arrays stay readable at this size.
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (72, 20), (89, 44), (65, 44), (66, 44),
}


def plot(gds, cell, png, width=1200):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) == 4 else 1200
    plot(argv[0], argv[1], argv[2], width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
