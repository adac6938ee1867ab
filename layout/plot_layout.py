# ==================================================================================================
# plot_layout.py  PNG of a drawn cell in the kit colours
# ==================================================================================================
# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
import os

import pya

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
width = int(globals().get("width") or 900)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# image size, to the cell's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
