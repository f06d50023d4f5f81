# ============================================================================
# annotate.py  Pin names and scale bar on the macro's layout PNG
# ============================================================================
# Run after layout/png.py (make layout-png): reads build/layout/kunzite_bias_raw.png and
# kunzite_bias_view.json, writes docs/kunzite_bias_layout.png (generated, committed with the scripts).
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUT = ROOT / "docs" / "kunzite_bias_layout.png"
SCALE_UM = 20.0
DPI = 100


def main() -> int:
    try:
        record = json.loads((BUILD / "kunzite_bias_view.json").read_text())
        image = mpimg.imread(BUILD / "kunzite_bias_raw.png")
    except (OSError, ValueError) as exc:
        print(f"annotate.py: {exc} (run layout/png.py first)")
        return 1
    x0, y0, x1, y1 = record["view"]
    cx0, cy0, cx1, cy1 = record["cell"]
    pins = [p for p in record["pins"] if p["name"]]
    if not pins:
        print("annotate.py: the macro's top cell has no labels")
        return 1

    fig = plt.figure(figsize=(record["width"] / DPI, record["height"] / DPI), dpi=DPI)
    ax = fig.add_axes([0, 0, 1, 1])
    ax.imshow(image, extent=(x0, x1, y0, y1), origin="upper")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.axis("off")

    # pin names outside the edge that each pin sits on
    seen = set()
    for pin in sorted(pins, key=lambda p: (p["x"], p["y"])):
        if pin["name"] in seen:
            continue
        seen.add(pin["name"])
        x, y = pin["x"], pin["y"]
        edge = min((abs(x - cx0), "left"), (abs(x - cx1), "right"), (abs(y - cy0), "bottom"),
                   (abs(y - cy1), "top"))[1]
        if edge == "top":
            ax.annotate(pin["name"], (x, cy1), xytext=(0, 4), textcoords="offset points", rotation=90,
                        ha="center", va="bottom", fontsize=8)
        elif edge == "bottom":
            ax.annotate(pin["name"], (x, cy0), xytext=(0, -4), textcoords="offset points", rotation=90,
                        ha="center", va="top", fontsize=8)
        elif edge == "left":
            ax.annotate(pin["name"], (cx0, y), xytext=(-4, 0), textcoords="offset points",
                        ha="right", va="center", fontsize=7)
        else:
            ax.annotate(pin["name"], (cx1, y), xytext=(4, 0), textcoords="offset points",
                        ha="left", va="center", fontsize=7)

    # scale bar, under the cell's lower-right corner
    bx = cx1 - SCALE_UM
    by = cy0 - 0.45 * (cy0 - y0)
    ax.plot([bx, bx + SCALE_UM], [by, by], color="black", linewidth=3)
    ax.text(bx + SCALE_UM / 2, by, f"{SCALE_UM:g} um", ha="center", va="bottom", fontsize=9)
    ax.text(cx0, y1 - 0.15 * (y1 - cy1), f"kunzite_bias, {cx1 - cx0:.1f} x {cy1 - cy0:.1f} um",
            ha="left", va="top", fontsize=10)
    OUT.parent.mkdir(exist_ok=True)
    fig.savefig(OUT, dpi=DPI)
    print(f"wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
