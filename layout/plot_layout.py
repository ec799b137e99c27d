# =============================================================================
#  plot_layout.py : generates the PNG plot of a drawn block
# =============================================================================
#
# Run as: klayout -zz -rd cell=pa_core -r layout/plot_layout.py  (KLAYOUT_PATH at the kit's klayout)

import os

import pya

cell = globals().get("cell", "pa_core")
source = globals().get("source", f"build/gds/{cell}.gds")
output = globals().get("output", f"doc/{cell}_layout.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Fill layers, markers and the thermal marker only clutter the plot
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (126, 0), (134, 0), (36, 0), (128, 0), (126, 25), (134, 25), (8, 25), (10, 25)}
iterator = view.begin_layers()
while not iterator.at_end():
    entry = iterator.current()
    entry.visible = (entry.source_layer, entry.source_datatype) in shown
    iterator.next()

# 1200 pixels wide, the height from the cell's own shape
bounds = view.active_cellview().cell.dbbox()
height = min(1200, max(300, round(1200 * bounds.height() / bounds.width())))
view.save_image(output, 1200, height)
print(f"plot_layout: {output}, {os.path.getsize(output)} bytes")
