# klayout -zz -r tools/plot_layout.py -rd gds=a.gds,b.gds,c.gds -rd out=doc/core_layout.png -rd width=700
# -rd window=left,bottom,right,top (um, in the first cell) draws that box of the first cell alone, and
# -rd only=64/18,65/20 shows those layers alone
import os

import pya

files = globals().get("gds", "build/gds/piece_outer_neg.gds").split(",")
out = globals().get("out", "doc/core_layout.png")
width = int(globals().get("width", "1200"))
columns = int(globals().get("columns", "2"))
window = globals().get("window")
if window:
    files = files[:1]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# every cell in one layout, columns to a row, tops aligned
layout = pya.Layout()
top = layout.create_cell("leaves")
cells = []
for path in files:
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    cells += [cell for cell in layout.top_cells() if cell.cell_index() not in before and cell.name != "leaves"]
gap = 10.0
pitch_x = max(cell.dbbox().width() for cell in cells) + gap
offset = 0.0
for start in range(0, len(cells), columns):
    row = cells[start:start + columns]
    for index, cell in enumerate(row):
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(index * pitch_x - box.left, -offset - box.top)))
    offset += max(cell.dbbox().height() for cell in row) + gap

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell = top
only = globals().get("only")
if only:
    shown = {tuple(int(part) for part in item.split("/")) for item in only.split(",")}
    layer_iter = view.begin_layers()
    while not layer_iter.at_end():
        node = layer_iter.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer_iter.next()
view.max_hier()
if window:
    # the first cell sits with its top left corner at the origin
    cell = cells[0].dbbox()
    left, bottom, right, top_edge = (float(value) for value in window.split(","))
    box = pya.DBox(left - cell.left, bottom - cell.top, right - cell.left, top_edge - cell.top)
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = top.dbbox()

# keep the picture's aspect that of the cell or the window
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height})")
