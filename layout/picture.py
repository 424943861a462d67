# Layout picture
#
# Runs inside KLayout (klayout -zz -rd gds=FILE -rd png=FILE -r layout/picture.py) with the kit's layer colours.

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 760)
