import os

import pya

# klayout -zz -r layout/picture.py -rd gds=... -rd png=... [-rd width=...] [-rd box=x0,y0,x1,y1]
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
try:
    part = box
except NameError:
    part = ""
if part:
    x0, y0, x1, y1 = map(float, part.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
try:
    pixels = int(width)
except NameError:
    pixels = 800
cell = view.active_cellview().layout().top_cell().dbbox()
height = int(pixels * (cell.height() / cell.width())) if not part else int(pixels * (y1 - y0) / (x1 - x0))
view.save_image(png, pixels, height)
