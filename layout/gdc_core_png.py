# usage: $PYTHON_EXE layout/gdc_core_png.py, after tclsh layout/run.tcl draw
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "gdc_core.gds")
png = os.path.join(root, "doc", "gdc_core_layout.png")
width = 1000

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing, run tclsh layout/run.tcl draw first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(6.0, 2.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height}, {os.path.getsize(png)} bytes")
