# Picture of the routed logic
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "flow", "results", "sky130hd", "dac_logic", "base", "6_final.gds")
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "flow_dac_logic.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit(f"png: no routed layout at {os.path.relpath(gds, root)} (run flow/run.sh first)")

# Draw every level with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 480, 480)
print(f"wrote {os.path.relpath(out, root)}")
