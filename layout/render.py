#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render.py: PNG of each drawn cell for the documentation
# ------------------------------------------------------------------------------
# Generates doc/layout_CELL.png from build/layout/CELL.gds. Run by `make pictures`.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 600
TALLEST = 4.0


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.2, 0.2)

    # a tall column is shown by its top rows, at the scale of a single cell
    if box.height() > TALLEST * box.width():
        top = box.top
        box = db.DBox(box.left, top - TALLEST * box.width(), box.right, top)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)


def main():
    for cell in sys.argv[1:]:
        render(Path("build/layout") / f"{cell}.gds", Path("doc") / f"layout_{cell}.png")


if __name__ == "__main__":
    main()
