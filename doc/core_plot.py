#!/usr/bin/env python3
"""Write doc/lr_core.png, the drawn core as KLayout shows it with the kit's layer colours (make core-plot)."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"core_plot: no {gds}; run make gds first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 1000)


if __name__ == "__main__":
    main()
