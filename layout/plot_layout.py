import os
import sys

import pya

# PNG of the drawn core for the documents, run as
#   klayout -zz -r layout/plot_layout.py -rd gds=build/flaramp.gds -rd png=doc/plots/layout.png
# Colours and stipples are the kit's own layer properties.
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


# A batch KLayout exits with status 0 after a SystemExit that carries a message: print it and
# exit with 1 instead.
def fail(message):
    sys.stderr.write(f"plot_layout.py: {message}\n")
    sys.exit(1)


gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"no layout {gds}; run make layout first")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
if not os.path.isfile(properties):
    fail(f"no layer properties at {properties}; set PDK_ROOT")

view = pya.LayoutView()
view.set_config("drawing-workers", "1")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.box()
if box.empty() or box.width() <= 0:
    fail(f"{gds} holds no shapes to draw")
if os.path.exists(png):
    os.remove(png)
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"no image written to {png}")
