# Layout picture
#
# usage: plot.py IN.gds OUT.png
# Draws the top cell with the kit's layer colours, for the datasheet.
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py IN.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.exists(gds):
    sys.exit(f"plot.py: no {gds}")
colours = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# load the layout with the kit's layer properties
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# write a small picture, about 2.5 px per um
box = view.active_cellview().cell.dbbox()
width = 700
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, height)
print(f"plot.py: {gds} ({box.width():.1f} x {box.height():.1f} um) to {png}, {width} x {height} px")
