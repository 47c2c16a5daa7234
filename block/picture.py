# the block's GDS drawn by KLayout with the kit's layer colours
#   $PYTHON_EXE block/picture.py GDS PNG WIDTH_PX [X1 Y1 X2 Y2]

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
window = [float(value) for value in sys.argv[4:8]] if len(sys.argv) > 4 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
if window:
    box = db.DBox(*window)
else:
    box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, int(round(width * box.height() / box.width())))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
