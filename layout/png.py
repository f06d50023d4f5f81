# ============================================================================
# png.py  Generates docs/kb_core_layout.png from kb_core's GDS
# ============================================================================
# Run with the Python that has the klayout module: $PYTHON_EXE layout/png.py (make layout-png).
# The PNG is a generated file, committed with this script.
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "kb_core.gds")
PNG = os.path.join(ROOT, "docs", "kb_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

WIDTH  = 1600
HEIGHT = 900

if not os.path.exists(GDS):
    sys.exit(f"png.py: {GDS} is missing (make layout)")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {os.path.relpath(PNG, ROOT)} ({os.path.getsize(PNG)} bytes)")
