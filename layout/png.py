"""Writes doc/pump_core.png, a small picture of build/gds/pump_core.gds."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, GDS layer and datatype
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(gds="build/gds/pump_core.gds", png="doc/pump_core.png", size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) not in SHOWN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(*sys.argv[1:])
