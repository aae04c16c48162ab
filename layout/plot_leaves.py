#-----------------------------------------------------------------------------------------------
# plot_leaves.py   the drawn leaves side by side, GDS to a small PNG
#-----------------------------------------------------------------------------------------------
# Generates doc/leaves.png (make layout-png): each leaf's GDS read as drawn and placed in a row,
# 5 um apart, in the order given, a picture only (no assembly). Layer colours from the kit's
# KLayout layer file; wells, diffusion, poly, metal1 to metal4 and the MIM shown.
import os
import sys
import klayout.db as db
import klayout.lay as lay

SHOWN = ("64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20", "89/44")

png, gds = sys.argv[1], sys.argv[2:]
top_ly = db.Layout()
top_ly.dbu = 0.001
top = top_ly.create_cell("leaves")
x = 0.0
for path in gds:
    src = db.Layout()
    src.read(path)
    cell = src.top_cell()
    tgt = top_ly.create_cell(cell.name)
    tgt.copy_tree(cell)
    box = tgt.dbbox()
    top.insert(db.DCellInstArray(tgt.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    top.shapes(top_ly.layer(1000, 0)).insert(db.DText(cell.name, db.DTrans(x, -4.0)))
    x += box.width() + 5.0
tmp = png + ".gds"
top_ly.write(tmp)

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(tmp, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = node.source.split("@")[0] in SHOWN
    view.set_layer_properties(it, node)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 500)
os.remove(tmp)
