# Generates doc/layout.png, a small picture of the saverect core, from
# build/layout/saverect.gds with the kit's layer colours.

import os
import sys

# KLayout reads KLAYOUT_PATH once, when its module is loaded, so it is set
# to the kit's KLayout folder before the import.
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = kit

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/saverect.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()

# MARKER LAYERS OFF
# Wells, implants and the thick-oxide marker cover whole blocks and would
# hide the devices and the wiring.
hidden = {"NWell", "ThickGateOx", "pSD", "nSD", "EXTBlock", "SalBlock", "HeatRes", "PolyRes"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.name.split(".")[0] in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 900)
