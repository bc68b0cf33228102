# ==============================================================================
# png.py : picture of a cell's GDS, for klayout -zz
# ==============================================================================
import sys

import pya

# given by -rd
gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp")
if not gds or not png:
    # KLayout turns sys.exit("text") into status 0
    sys.stderr.write("png.py: give -rd gds=FILE -rd png=FILE\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, False)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 1000)
print(f"wrote {png}")
