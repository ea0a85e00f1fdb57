#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  generates the layout PNG of a drawn cell
# ------------------------------------------------------------------------------
"""Usage: plot_layout.py GDS PNG. Needs the klayout Python module."""

import os
import sys

import klayout.lay as lay

PIXELS = 800

# implants, marker and boundary layers, left out to keep the plot readable
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (86, 20), (66, 13)}


def plot(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, PIXELS, PIXELS)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    plot(sys.argv[1], sys.argv[2])
