"""Draw a PNG of a GDS with KLayout's layout view (the kit's layer properties), for the datasheet.

    $PYTHON_EXE layout/plot.py build/stage1/fold_stage1.gds doc/plots/stage1_layout.png [width_px]
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px")
