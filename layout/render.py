"""Render drawn cells side by side to one small PNG with KLayout's Python module.

usage: $PYTHON_EXE layout/render.py OUT.png CELL.gds [CELL.gds ...]
Each GDS is the one that signoff writes on extraction (build/extracted/);
its top cell is placed to the right of the one before, bottoms aligned.
Colours come from the kit's KLayout layer properties.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000        # pixels
GAP = 5.0           # um between cells


def merge(paths, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        src = part.top_cell()
        cell = layout.create_cell(src.name)
        cell.copy_tree(src)
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP
    layout.write(out)
    return top.dbbox()


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    png, paths = argv[1], argv[2:]
    merged = os.path.join(os.path.dirname(paths[0]), "core_render.gds")
    bbox = merge(paths, merged)
    height = max(100, int(WIDTH * bbox.height() / bbox.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(merged, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.resize(WIDTH, height)
    view.zoom_box(bbox.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv)
