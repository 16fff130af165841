"""Layout picture of a drawn block."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's outline
box = view.active_cellview().cell.dbbox()
height = 1200
view.save_image(png, int(height * box.width() / box.height()) + 40, height)
print(f"wrote {png}")
