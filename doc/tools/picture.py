"""Renders a built cell to PNG with the kit's layer colours: klayout -zz -r doc/tools/picture.py -rd gds=... -rd png=..."""

import os

import klayout.db as db
import klayout.lay as lay

gds, png = globals()["gds"], globals()["png"]
props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
