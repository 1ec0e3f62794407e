"""Draw a PNG of a GDS with KLayout's layout view and the kit's layer colours, for the datasheet.

    $PYTHON_EXE layout/plot.py build/stage1/fold_stage1.gds doc/plots/stage1_layout.png [width_px]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")
