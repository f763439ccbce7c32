# Picture of a drawn block for the README, remade from the built GDS by make layout:
# klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png
import os

import pya

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(TECH)
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 500)
