# Picture of the drawn core
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "dac_core.gds")
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "layout_dac_core.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# draw the layers with the kit's colours, all levels of the hierarchy
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, 640, 560)
print(f"wrote {os.path.relpath(out, root)}")
