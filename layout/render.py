# render.py -- PNG view of a layout (KLayout is the tool; run by the driver):
#   klayout -b -r layout/render.py -rd gds=CELL.gds -rd png=CELL.png -rd title=TEXT
# Kit layer colours (sg13g2.lyp), whole cell fitted, scale bar from KLayout.
# Batch mode (-b: no configuration, no autorun macros of KLAYOUT_HOME); the
# LayoutView draws offscreen.  Threads: one drawing worker, set explicitly
# (KLayout's "drawing-workers"); nothing else here runs in parallel.
import os
import pya

lv = pya.LayoutView()
lv.set_config("drawing-workers", "1")
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
w = int(globals().get("width", 1600))
h = int(globals().get("height", 1200))
lv.save_image(png, w, h)
print("RESULT png", png)
