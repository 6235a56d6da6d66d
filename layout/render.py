import os
import sys
from pathlib import Path

import klayout.lay as lay

# A picture of each block that truss_layout.py drew: render.py GDS_FOLDER PNG_FOLDER [BLOCK ...]
WIDTH = 800  # pixels
LEAST_HEIGHT, MOST_WIDTH = 200, 2400  # a long strip is drawn wider, so that its devices show

source, target = Path(sys.argv[1]), Path(sys.argv[2])
blocks = sys.argv[3:] or [path.stem for path in sorted(source.glob("truss_*.gds"))]
colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
target.mkdir(parents=True, exist_ok=True)
for block in blocks:
    view = lay.LayoutView()
    view.load_layout(str(source / f"{block}.gds"), True)
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    width = min(MOST_WIDTH, max(WIDTH, round(LEAST_HEIGHT * box.width() / box.height())))
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(target / f"{block}.png"), width, height, 0, 0, 0, box, False)
