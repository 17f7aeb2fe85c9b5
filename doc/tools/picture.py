"""Renders a built cell to PNG with the kit's layer colours: klayout -zz -r doc/tools/picture.py -rd kit=... -rd gds=... -rd png=..."""

import os

import klayout.lay as lay

PROPERTIES = {
    "sky130": ("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"),
    "sg13g2": ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"),
}

kit, gds, png = globals()["kit"], globals()["gds"], globals()["png"]
props = os.path.join(os.environ["PDK_ROOT"], *PROPERTIES[kit])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
