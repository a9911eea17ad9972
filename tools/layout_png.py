# Writes a PNG of a layout with the kit's layer colours.
# usage: klayout -zz -r tools/layout_png.py -rd gds=build/layout/cmp.gds -rd png=doc/layout_cmp.png
import os
import sys
import pya


def fail(message):
    # klayout exits 0 on sys.exit with a message, so the code is given apart
    sys.stderr.write(f"layout_png: {message}\n")
    sys.exit(1)


for name in ("gds", "png"):
    if name not in globals():
        fail(f"-rd {name}=... is missing")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
width = int(globals().get("width", "800"))
box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"layout_png: {png}")
