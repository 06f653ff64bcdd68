# ==============================================================================
# plot.py  PNG of the drawn core from its GDS
# ==============================================================================
# Run by make layout-png as klayout -zz -r layout/plot.py -rd gds=... -rd png=...

import os

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 700

# Drawing layers shown, by GDS layer and datatype; implants and markers are left out
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (75, 20), (89, 44), (64, 16)}

gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
if not gds or not png:
    raise SystemExit("plot.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"plot.py: {gds}: no such file")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.isfile(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    iterator.next()

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
if box.empty() or box.width() <= 0:
    raise SystemExit(f"plot.py: {gds} holds nothing to draw")
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"plot.py: wrote {png}")
