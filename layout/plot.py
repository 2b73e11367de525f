import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# 1200 pixels wide, and taller than 260 where the cell's proportions need it
box = view.cellview(0).cell.dbbox()
view.save_image(png, 1200, max(260, round(1200 * box.height() / box.width())))
