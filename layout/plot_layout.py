"""Draws a GDS with the kit's layer colours into a small PNG: plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 590
# Wells, diffusion, poly, contacts and the three metals; implants and markers only clutter the picture.
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.getsize(png):
        sys.exit(f"plot_layout: {png} is empty")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
