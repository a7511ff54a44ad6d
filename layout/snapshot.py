# PNG of the ILRO layout, for the documentation
#   klayout -zz -r layout/snapshot.py -rd gds=build/layout/fielo_ilro.gds -rd png=doc/ilro_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 900)
