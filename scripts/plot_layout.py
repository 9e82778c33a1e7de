#!/usr/bin/env python3
"""Small picture of a drawn layout, in the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# load the layout with the kit's colours
print(f"plotting {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# size the picture to the layout's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
view.save_image(png, width, height)
print(f"wrote {png}: {width} by {height} pixels, {os.path.getsize(png) // 1024} kB")
