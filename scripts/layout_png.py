"""Picture of a built GDS, run as: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT."""
import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Diffusion, poly and well, and the Metal4 tracks from the grid to the band
SHOWN = {(1, 0), (5, 0), (31, 0), (50, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(LAYERS)
view.max_hier()

# Labels and the thick-oxide and implant layers hide the devices at this scale
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image(png, 1400, 640)  # noqa: F821 (set by -rd)
