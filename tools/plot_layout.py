# klayout -zz -r tools/plot_layout.py -rd gds=a.gds,b.gds,c.gds -rd out=doc/core_layout.png -rd width=700
import os

import pya

files = globals().get("gds", "build/gds/piece_outer_neg.gds").split(",")
out = globals().get("out", "doc/core_layout.png")
width = int(globals().get("width", "1200"))
columns = int(globals().get("columns", "2"))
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
view.max_hier()
view.zoom_fit()

# keep the picture's aspect that of the cell
box = top.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height})")
