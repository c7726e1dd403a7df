"""Generates doc/rect_core.png, a small picture of the drawn rectifier core.

Run it with $PYTHON_EXE (which has the klayout module) after make layout.
"""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/rect_core.gds"
PNG = "doc/rect_core.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")

    # load the core with the kit's layer colours
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # draw it small, on white
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, 900, 460)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
