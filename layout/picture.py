"""Makes a PNG picture of a GDS layout with KLayout in batch, in the kit's layer colours.

    $PYTHON_EXE layout/picture.py build/layout/phase_driver.gds doc/phase_driver.png
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# the picture keeps the layout's aspect ratio
box = view.active_cellview().cell.dbbox()
width = max(200, int(height * box.width() / box.height()))
view.save_image(png, width, height)
