"""Renders a GDS to a PNG with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

# Fill, text and marker layers only clutter a picture of the whole core.
HIDDEN = {(81, 4), (81, 14), (83, 44), (75, 20), (5, 0)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or not layer.visible:
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
