# ---------------------------------------------------------------------------
# plot_layout.py  PNG view of a GDS layout
# ---------------------------------------------------------------------------
# Generator of doc/lumpa_residue_front.png (make layout-png).
import os
import sys

import klayout.lay as lay

WIDTH = 1600


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(WIDTH * 1.1 * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
