# klayout -zz -r tools/plot_layout.py -rd gds=build/gds/squarer.gds -rd out=doc/squarer_layout.png
import os

import pya

gds = globals().get("gds", "build/gds/squarer.gds")
out = globals().get("out", "doc/squarer_layout.png")
width = int(globals().get("width", "1200"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# keep the picture's aspect that of the cell
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height})")
