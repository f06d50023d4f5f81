# ============================================================================
# png.py  Renders the layouts' GDS to PNG
# ============================================================================
# Run with the Python that has the klayout module: $PYTHON_EXE layout/png.py (make layout-png).
# Writes docs/kb_core_layout.png, and build/layout/kunzite_bias_raw.png with
# build/layout/kunzite_bias_view.json (the rendered region), which layout/annotate.py turns into
# docs/kunzite_bias_layout.png with the pins of build/layout/kunzite_bias.lef. The PNGs are generated files,
# committed with these scripts.
import json
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# ---------------------------------------------------------------- views
# cell, image, width, height, extra margin around the cell (um)
VIEWS = [
    ("kb_core",      os.path.join(ROOT, "docs", "kb_core_layout.png"),  1600, 900,  0.0),
    ("kunzite_bias", os.path.join(BUILD, "kunzite_bias_raw.png"),       1600, 1200, 24.0),
]


def render(cell, png, width, height, margin):
    gds = os.path.join(BUILD, f"{cell}.gds")
    if not os.path.exists(gds):
        sys.exit(f"png.py: {gds} is missing (make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if margin else "true")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if margin:
        # the rendered region has the image's aspect, so that a pixel maps back to um
        seen = box.enlarged(margin, margin)
        if seen.width() / seen.height() < width / height:
            seen = seen.enlarged((seen.height() * width / height - seen.width()) / 2.0, 0)
        else:
            seen = seen.enlarged(0, (seen.width() * height / width - seen.height()) / 2.0)
        view.save_image_with_options(png, width, height, 0, 0, 0, seen, False)
    else:
        view.zoom_fit()
        view.save_image(png, width, height)
        seen = view.box()
    print(f"wrote {os.path.relpath(png, ROOT)} ({os.path.getsize(png)} bytes)")
    return seen, box


for cell, png, width, height, margin in VIEWS:
    seen, box = render(cell, png, width, height, margin)
    if cell == "kunzite_bias":
        record = {"view": [seen.left, seen.bottom, seen.right, seen.top], "width": width, "height": height,
                  "cell": [box.left, box.bottom, box.right, box.top]}
        path = os.path.join(BUILD, "kunzite_bias_view.json")
        with open(path, "w") as f:
            json.dump(record, f, indent=1)
        print(f"wrote {os.path.relpath(path, ROOT)}")
