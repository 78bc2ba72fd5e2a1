#!/usr/bin/env python3
# ==============================================================================
# integrator1_png.py  --  picture of the drawn core
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
                          / "klayout" / "tech" / "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
