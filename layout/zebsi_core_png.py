# ------------------------------------------------------------------------------
# zebsi_core_png.py    picture of the core layout
# ------------------------------------------------------------------------------
# Run with $PYTHON_EXE layout/zebsi_core_png.py INPUT.gds OUTPUT.png

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                          "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()

# Hide the capacitor plates, which would cover the devices below them;
# the capacitor layer itself stays as an outline
hidden = {(70, 20), (70, 44), (71, 20)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.zoom_fit()
view.save_image(sys.argv[2], 900, 790)
