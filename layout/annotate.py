# ============================================================================
# annotate.py  Pin names and scale bar on the macro's layout PNG
# ============================================================================
# Run after layout/png.py (make layout-png): reads build/layout/kunzite_bias_raw.png, its view
# record and the pins of build/layout/kunzite_bias.lef, writes docs/kunzite_bias_layout.png
# (generated, committed with the scripts).
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

from pins import read_lef  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUT = ROOT / "docs" / "kunzite_bias_layout.png"
SCALE_UM = 20.0
DPI = 100
FONT = 7
LINE_PX = 11   # a name's height on the image, for spreading crowded names


def spread(wanted: list[float], gap: float) -> list[float]:
    """Positions at least gap apart, each as near its wanted position as the order allows."""
    out = []
    for w in wanted:
        out.append(max(w, out[-1] + gap) if out else w)
    shift = (sum(wanted) - sum(out)) / len(out)
    out = [p + shift for p in out]
    for k in range(1, len(out)):
        out[k] = max(out[k], out[k - 1] + gap)
    return out


def main() -> int:
    try:
        record = json.loads((BUILD / "kunzite_bias_view.json").read_text())
        image = mpimg.imread(BUILD / "kunzite_bias_raw.png")
        _, pins = read_lef((BUILD / "kunzite_bias.lef").read_text())
    except (OSError, ValueError) as exc:
        print(f"annotate.py: {exc} (make layout, then layout/png.py)")
        return 1
    x0, y0, x1, y1 = record["view"]
    cx0, cy0, cx1, cy1 = record["cell"]
    um_per_px = (x1 - x0) / record["width"]

    fig = plt.figure(figsize=(record["width"] / DPI, record["height"] / DPI), dpi=DPI)
    ax = fig.add_axes([0, 0, 1, 1])
    ax.imshow(image, extent=(x0, x1, y0, y1), origin="upper")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.axis("off")

    # each pin's name by the edge that its first shape touches; supply straps inside the cell
    edges = {"left": [], "right": [], "top": [], "bottom": [], "inside": []}
    for name, pin in pins.items():
        _, a, b, c, d = pin["shapes"][0]
        touch = {"left": abs(a - cx0), "right": abs(c - cx1), "bottom": abs(b - cy0), "top": abs(d - cy1)}
        edge = min(touch, key=touch.get)
        edges[edge if touch[edge] < 0.01 else "inside"].append((name, (a + c) / 2.0, (b + d) / 2.0))
    gap = LINE_PX * um_per_px
    for side, sign in (("left", -1), ("right", 1)):
        items = sorted(edges[side], key=lambda p: p[2])
        if not items:
            continue
        edge_x = cx0 if side == "left" else cx1
        for (name, _, y), ty in zip(items, spread([p[2] for p in items], gap)):
            tx = edge_x + sign * 6 * gap
            ax.plot([edge_x, edge_x + sign * 2 * gap, tx], [y, ty, ty], color="0.3", linewidth=0.5)
            ax.text(tx + sign * 0.3 * gap, ty, name, ha="right" if side == "left" else "left",
                    va="center", fontsize=FONT)
    for side, sign in (("top", 1), ("bottom", -1)):
        items = sorted(edges[side], key=lambda p: p[1])
        if not items:
            continue
        edge_y = cy1 if side == "top" else cy0
        for (name, x, _), tx in zip(items, spread([p[1] for p in items], gap)):
            ty = edge_y + sign * 2 * gap
            ax.plot([x, x, tx], [edge_y, edge_y + sign * gap, ty], color="0.3", linewidth=0.5)
            ax.text(tx, ty + sign * 0.3 * gap, name, rotation=90, ha="center",
                    va="bottom" if side == "top" else "top", fontsize=FONT)
    for name, x, y in edges["inside"]:
        ax.text(x, y, name, ha="center", va="center", fontsize=FONT + 1, rotation=90,
                bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})

    # scale bar, under the cell's lower-right corner
    bx = cx1 - SCALE_UM
    by = cy0 - 0.4 * (cy0 - y0)
    ax.plot([bx, bx + SCALE_UM], [by, by], color="black", linewidth=3)
    ax.text(bx + SCALE_UM / 2, by + gap * 0.4, f"{SCALE_UM:g} um", ha="center", va="bottom", fontsize=9)
    ax.text(cx0, cy0 - 0.4 * (cy0 - y0), f"kunzite_bias, {cx1 - cx0:.1f} x {cy1 - cy0:.1f} um",
            ha="left", va="center", fontsize=10)
    OUT.parent.mkdir(exist_ok=True)
    fig.savefig(OUT, dpi=DPI)
    print(f"wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size} bytes), {len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
