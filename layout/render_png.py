#!/usr/bin/env python3
# Generates doc/mixer_bank_layout.png, a picture of the bank's GDS in the kit's layer colours
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_bank.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_bank_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 880)
