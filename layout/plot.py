# Layout plot: generates doc/layout.png from build/gds/pulse_core.gds

import os
import pya

GDS = "build/gds/pulse_core.gds"
PNG = "doc/layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

print("plot: reading " + GDS)
view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Draw the cell 800 pixels wide, which keeps the PNG small
box = view.active_cellview().cell.dbbox()
width = 800
height = int(width * box.height() / box.width())
view.save_image(PNG, width, height)
print("plot: wrote %s, %d x %d pixels, %d bytes" % (PNG, width, height, os.path.getsize(PNG)))
