# Writes the picture of a drawn cell for the notes, in the kit's layer colours.
# `make doc/gaspar_amp.png` and `make doc/gaspar_reset.png` run it on the two cells.
import os

import pya

WIDTH = 720

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width() * 1.05)
view.save_image(png, WIDTH, height)
