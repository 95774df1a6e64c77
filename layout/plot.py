#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py    Writes doc/plots/tia1_layout.png from the drawn GDS
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS   = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia1.gds")
IMAGE = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tia1_layout.png")
STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1600

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(STYLE))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
view.zoom_box(box.enlarged(2.0, 2.0))
IMAGE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(IMAGE), WIDTH, height)
