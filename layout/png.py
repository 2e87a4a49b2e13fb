"""Draws a GDS file to a PNG with the kit's layer colours and a title line.

Usage: $PYTHON_EXE layout/png.py IN.gds OUT.png TITLE
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
TITLE_LAYER = (8, 25)
WIDTH = 1400


def main(gds, png, title):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # title above the drawing, in memory only
    cell = view.active_cellview().cell
    layout = view.active_cellview().layout()
    box = cell.dbbox()
    layer = layout.layer(*TITLE_LAYER)
    text = db.DText(title, db.DTrans(box.left, box.top + 4.0))
    text.size = 5.0
    cell.shapes(layer).insert(text)
    view.add_missing_layers()

    box = db.DBox(box.left, box.bottom, box.right, box.top + 12.0).enlarged(5.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: layout/png.py IN.gds OUT.png TITLE")
    main(*sys.argv[1:])
