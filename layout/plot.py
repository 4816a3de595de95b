#==============================================================================
# plot.py  Picture of the drawn core for the documents
#==============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/yerdar_core.gds
#         -rd png=doc/layout.png

import os

import pya

gds = globals().get("gds", "build/layout/yerdar_core.gds")
png = globals().get("png", "doc/layout.png")
size = int(globals().get("size", "900"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
