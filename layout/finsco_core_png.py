# Generates doc/finsco_core.png from build/gds/finsco_core.gds (run layout/finsco_core.py first).
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "finsco_core.gds")
PNG = os.path.join(ROOT, "doc", "finsco_core.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# SHOWN LAYERS
# implants and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (64, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    iterator.next()
view.zoom_fit()
box = view.active_cellview().cell.bbox()
width = 640
view.save_image(PNG, width, int(width * box.height() / box.width()))
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
