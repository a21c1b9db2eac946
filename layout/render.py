#!/usr/bin/env python3
"""Render build/gds/gcm_core.gds to doc/gcm_core_layout.png with the kit's layer colours."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/gcm_core.gds"
PNG = ROOT / "doc/gcm_core_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
view.zoom_box(view.active_cellview().cell.dbbox().enlarged(3, 3))
view.save_image(str(PNG), 1000, 640)
print(f"wrote {PNG.relative_to(ROOT)}")
