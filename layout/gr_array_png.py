# Picture of the gr_array GDS in the kit's layer colours
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Image in the layout's own proportions, 600 pixels wide
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 600, round(600 * box.height() / box.width()))
