# Render a cell of a GDS file to PNG with the kit's layer colours.
#   klayout -zz -r layout/render_png.py -rd gds=build/layout/caparray.gds -rd png=doc/caparray.png
# Optional: -rd cell=NAME (default: the top cell), -rd width=PIXELS (default 1200).
import os
import sys

import pya

settings = globals()
gds = settings.get("gds")
png = settings.get("png")
if not gds or not png:
    sys.exit("render_png.py: give -rd gds=FILE -rd png=FILE")
cell = settings.get("cell", "")
width = int(settings.get("width", "1200"))
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
if cell:
    view.cellview(0).cell = layout.cell(cell)
view.load_layer_props(layer_file)
view.max_hier()

# the image takes the cell's aspect ratio, with a small margin
box = view.cellview(0).cell.dbbox()
box = box.enlarged(0.03 * max(box.width(), box.height()))
height = max(1, int(round(width * box.height() / box.width())))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {cell or view.cellview(0).cell.name}, {width} x {height} px")
