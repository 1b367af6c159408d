"""Writes doc/prelna_core_layout.png from the built GDS; the PNG is generated, not drawn by hand."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1400
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
