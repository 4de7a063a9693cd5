#!/usr/bin/env python3
# Layout picture of the pump cell pair

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cp_pair.gds"
PNG = ROOT / "doc" / "cp_pair.png"

# Show wells, devices and metal, without cuts and implants, so the picture stays small
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}

print(f"rendering {GDS.relative_to(ROOT)}")
view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), 1000, round(1000 * box.height() / box.width()))
size = PNG.stat().st_size
print(f"wrote {PNG.relative_to(ROOT)}: {size // 1024} kB")
sys.exit(0 if size < 400_000 else "the picture is too large")
