import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/preamp_core_layout.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, round(size * box.width() / box.height()), size)
print(png)
