# ----------------------------------------------------------------------------
# plot_cap_array.py  PNG of the drawn DAC array
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tools/plot_cap_array.py -rd gds=build/gds/cap_array.gds -rd png=doc/cap_array.png

import os
import pya

GDS = globals().get("gds") or "build/gds/cap_array.gds"
PNG = globals().get("png") or "doc/cap_array.png"
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Shown layers, bottom to top
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

cell = view.cellview(0).layout().top_cell().dbbox()
height = 900
width = int(height * cell.width() / cell.height())
view.save_image(PNG, width, height)
print(f"wrote {PNG}, {width} x {height}")
