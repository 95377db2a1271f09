# ------------------------------------------------------------------------------
# plot.py   picture of the drawn core for the design notes
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH      = 1600

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).cell.dbbox()
height = int(WIDTH * 1.08 * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(0.02 * box.width(), 0.04 * box.height()))
view.save_image(png, WIDTH, height)
