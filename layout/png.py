# Picture of a GDS for the docs: klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os

import pya

settings = globals()
for name in ("gds", "png"):
    if not settings.get(name):
        raise RuntimeError(f"png.py needs -rd {name}=FILE")
gds, png = settings["gds"], settings["png"]
width = int(settings.get("width") or 900)
if not os.path.isfile(gds):
    raise RuntimeError(f"no GDS at {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(layer_file):
    raise RuntimeError(f"no layer properties at {layer_file}")
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, width, max(1, round(width * box.height() / box.width())))
print(f"wrote {png}")
