"""Core layout picture."""

import os
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

# Take the settings from -rd variables under KLayout or NAME=VALUE arguments under Python
settings = {"gds": "build/gds/oneqt_core.gds", "png": "doc/layout.png", "width": "800"}
for name in settings:
    if name in globals():
        settings[name] = str(globals()[name])
if "pya" not in sys.modules:
    for argument in sys.argv[1:]:
        name, _, value = argument.partition("=")
        if name in settings:
            settings[name] = value
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(settings["gds"], True)
if os.path.exists(kit):
    view.load_layer_props(kit)
view.max_hier()

# Show only the metals, the MIM plates and the devices
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (71, 44), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

# Write the picture at the layout's own aspect
box = view.active_cellview().cell.dbbox()
width = int(settings["width"])
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(settings["png"], width, height)
print(f"layout_png: wrote {settings['png']} ({width} x {height}) from {settings['gds']}")
