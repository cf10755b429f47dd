"""Render a GDS cell to a small PNG with KLayout's Python module.

usage: $PYTHON_EXE layout/render.py IN.gds OUT.png [WIDTH]
Colours come from the kit's KLayout layer properties where present.
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
