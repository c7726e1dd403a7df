"""Generates doc/rect_core.png, a small picture of the drawn rectifier core (make layout-png)."""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/rect_core.gds"
PNG = "doc/rect_core.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 640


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

    # draw it small, on white, in the core's own proportions
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
