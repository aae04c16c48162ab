#-----------------------------------------------------------------------------------------------
# plot_leaves.py   the drawn leaves side by side, GDS to a small PNG
#-----------------------------------------------------------------------------------------------
# Generates doc/leaves.png and doc/core_array.png (make layout-png): each leaf's GDS read as drawn
# and placed in rows, 5 um apart, in the order given ("/" starts a new row below), a picture only
# (no assembly). --size=WxH sets the picture's pixels (default 1500x560). Layer colours from the kit's
# KLayout layer file; wells, diffusion, poly, metal1 to metal4 and the MIM shown.
import os
import sys
import klayout.db as db
import klayout.lay as lay

SHOWN = ("64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20", "89/44")

args = sys.argv[1:]
size = (1500, 560)
if args[0].startswith("--size="):
    size = tuple(int(v) for v in args.pop(0)[7:].split("x"))
png, gds = args[0], args[1:]
top_ly = db.Layout()
top_ly.dbu = 0.001
top = top_ly.create_cell("leaves")
x, y, row_h = 0.0, 0.0, 0.0
for path in gds:
    if path == "/":
        x, y, row_h = 0.0, y - row_h - 5.0, 0.0
        continue
    src = db.Layout()
    src.read(path)
    cell = src.top_cell()
    tgt = top_ly.create_cell(cell.name)
    tgt.copy_tree(cell)
    box = tgt.dbbox()
    top.insert(db.DCellInstArray(tgt.cell_index(), db.DTrans(x - box.left, y - box.top)))
    x += box.width() + 5.0
    row_h = max(row_h, box.height())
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
view.save_image(png, *size)
os.remove(tmp)
