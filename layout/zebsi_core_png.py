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

# Capacitor outlines, which the kit's properties do not list
outline = lay.LayerProperties()
outline.source = "89/44"
outline.frame_color = 0xd00000
outline.fill_color = 0xd00000
outline.dither_pattern = 1
outline.width = 2
view.insert_layer(view.end_layers(), outline)

view.zoom_fit()
view.save_image(sys.argv[2], 900, 790)
