# Draws a GDS with the kit's layer colours into a PNG (KLayout in batch):
#   klayout -zz -r layout/png.py -rd gds=build/layout/pa_bank.gds -rd png=doc/pa_bank_layout.png
import os

import pya

layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
height = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(height * box.width() / box.height())
view.save_image(png, width, height)
