#!/usr/bin/env python3
"""Render build/gds/CELL.gds to doc/CELL_layout.png for each CELL given, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

for cell in sys.argv[1:]:
    gds = ROOT / f"build/gds/{cell}.gds"
    png = ROOT / f"doc/{cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(3, 3)
    view.zoom_box(box)
    width = 1000
    view.save_image(str(png), width, max(int(width * box.height() / box.width()), 200))
    print(f"wrote {png.relative_to(ROOT)}")
