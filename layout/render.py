import os
import sys
from pathlib import Path

import klayout.lay as lay

# A picture of each block that truss_layout.py drew: render.py GDS_FOLDER PNG_FOLDER [width in pixels]
source, target = Path(sys.argv[1]), Path(sys.argv[2])
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
target.mkdir(parents=True, exist_ok=True)
for gds in sorted(source.glob("truss_*.gds")):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(target / f"{gds.stem}.png"), width, round(width * box.height() / box.width()))
