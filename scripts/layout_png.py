# ==============================================================================
# layout_png.py  draws doc/rt_buffer_layout.png, or another CELL's, from GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

cell = sys.argv[1] if len(sys.argv) > 1 else "rt_buffer"
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

view = lay.LayoutView()
view.load_layout(f"build/layout/{cell}.gds", True)
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
# Outlines only: stipples hide the wiring and more than double the file size
view.set_config("no-stipple", "true")
view.max_hier()
view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", 1000, 800)
