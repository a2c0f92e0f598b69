# ----------------------------------------------------------------------------
# picture.py
# PNG of the drawn doubler and quad
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/picture.py OUT.png build/layout/doubler.gds ...

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")
GAP_UM = 10.0
WIDTH  = 1200
HEIGHT = 560


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: picture.py OUT.png CELL.gds ...")
    out, sources = argv[0], argv[1:]

    # one layout holding each cell side by side, tops aligned
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for path in sources:
        if not os.path.isfile(path):
            sys.exit(f"picture.py: {path}: no such file")
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = db.DTrans(x - box.left, -box.top)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1:])
