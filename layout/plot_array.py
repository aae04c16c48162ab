#-----------------------------------------------------------------------------------------------
# plot_array.py   core_array GDS to a small PNG
#-----------------------------------------------------------------------------------------------
# Generates doc/core_array.png (make layout-png). Layer colours from the kit's KLayout layer file.
import os
import sys
import klayout.lay as lay

SHOWN = ("65/20", "65/44", "66/20", "67/20", "68/20", "69/20")   # diff tap poly li1 met1 met2

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    src = node.source.split("@")[0]
    node.visible = src in SHOWN
    view.set_layer_properties(it, node)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 600)
