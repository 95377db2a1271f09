# ------------------------------------------------------------------------------
# plot.py   picture of the drawn core for the design notes
# ------------------------------------------------------------------------------
"""Usage: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG"""

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 800)
