#!/usr/bin/env python3
#------------------------------------------------------------------------------
# layout_png.py  --  top cell of a GDS as a small PNG
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH      = 800
MAX_HEIGHT = 1200
MARGIN     = 0.03
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    if not LAYER_PROPERTIES.is_file():
        raise ValueError(f"{LAYER_PROPERTIES}: no layer properties (is PDK_ROOT set?)")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot be read ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{gds}: needs exactly one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: top cell {tops[0].name} is empty")

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell = view.cellview(index).layout().cell(tops[0].name)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # frame of the cell with a small margin, the height kept in proportion
    box = box.enlarged(max(box.width(), box.height()) * MARGIN)
    width = WIDTH
    height = round(WIDTH * box.height() / box.width())
    if height > MAX_HEIGHT:
        width, height = round(MAX_HEIGHT * box.width() / box.height()), MAX_HEIGHT
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    return tops[0].name, width, height


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    try:
        name, width, height = render(*arguments)
    except ValueError as error:
        print(f"layout_png.py: {error}", file=sys.stderr)
        return 1
    print(f"{arguments[1]}: {name}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
