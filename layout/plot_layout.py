#!/usr/bin/env python3
# Generates doc/pump_core_layout.png from build/gds/pump_core.gds (make plot)

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_core_layout.png"

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # hide labels and implants, which only clutter a picture this small
    hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (68, 16), (69, 16), (70, 16), (68, 5), (69, 5), (70, 5)}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        layer.next()

    print(f"plot_layout: writing {target}")
    view.save_image(target, 900, 900)


if __name__ == "__main__":
    main()
