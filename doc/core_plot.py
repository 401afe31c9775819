#!/usr/bin/env python3
"""Write a PNG of a GDS as KLayout shows it with the kit's layer colours (make core-plot, make flow-plot)."""
import os
import sys

import klayout.lay as lay

FILL_DATATYPE = 22
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (560, 1000)
    if not os.path.isfile(gds):
        sys.exit(f"core_plot: no {gds}; build it first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # metal fill hides the routing
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source_datatype == FILL_DATATYPE:
            layer.current().visible = False
        layer.next()

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
