#!/usr/bin/env python3
# Generates a PNG of a GDS in the kit's layer colours, such as doc/mixer_bank_layout.png
import os
import sys

import klayout.lay as lay


def render(gds, png, width=800, height=880, text=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_bank.gds",
           sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_bank_layout.png")
