"""Render a GDS to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width*box.height()/max(box.width(), 1e-6)))
    view.save_image(png, width, min(height, 1600))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"render.py: no layout at {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
