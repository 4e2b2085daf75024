# ------------------------------------------------------------------------------
# plot.py   PNG picture of the drawn output stage
# ------------------------------------------------------------------------------

# KLayout draws layouts only from Python or Ruby, so this step is not Tcl.

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")
source, target = sys.argv[1:3]

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(tech)
view.max_hier()

# metals and devices only, so the routing can be read
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (128, 0), (24, 0), (36, 0), (33, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
view.save_image(target, 900, 980)
