# ============================================================================
# pins.py  The macro's pin map from its LEF
# ============================================================================
# python3 layout/pins.py [LEF]   prints the pin map of build/layout/kunzite_bias.lef (make layout) as a
# markdown table: each pin's edge, layer and place along the edge, the supply straps' extent.
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "layout" / "kunzite_bias.lef"


def read_lef(text: str) -> tuple[tuple[float, float], dict]:
    """The macro's SIZE (um) and each PIN's direction, use and shapes (layer, x1, y1, x2, y2)."""
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise ValueError("the LEF has no SIZE")
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        shapes, layer = [], None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 5:
                    raise ValueError(f"pin {name}: a RECT without its layer or four numbers")
                shapes.append((layer, *map(float, words[1:5])))
        if not shapes:
            raise ValueError(f"pin {name} has no RECT")
        pins[name] = {"direction": direction.group(1).lower() if direction else "",
                      "use": use.group(1).lower() if use else "signal", "shapes": shapes}
    if not pins:
        raise ValueError("the LEF has no PIN")
    return (float(size.group(1)), float(size.group(2))), pins


def place(shape, size, tol=1e-3) -> tuple[str, float]:
    """The edge that a shape touches and its centre along that edge; a long shape on no edge is a
    strap, placed by its x centre."""
    _, x1, y1, x2, y2 = shape
    width, height = size
    for edge, touches, at in (("left", x1 < tol, (y1 + y2) / 2), ("right", x2 > width - tol, (y1 + y2) / 2),
                              ("top", y2 > height - tol and x2 - x1 < 5, (x1 + x2) / 2),
                              ("bottom", y1 < tol and x2 - x1 < 5, (x1 + x2) / 2)):
        if touches:
            return edge, at
    return "strap", (x1 + x2) / 2


def table(size, pins) -> str:
    lines = ["| pin | direction | edge | layer | position (um) |", "|---|---|---|---|---|"]
    for name, pin in pins.items():
        shape = pin["shapes"][0]
        edge, at = ("strap", 0.0) if pin["use"] in ("power", "ground") else place(shape, size)
        layer, x1, y1, x2, y2 = shape
        if edge == "strap":
            where = f"x {x1:.2f} .. {x2:.2f}, y {y1:.2f} .. {y2:.2f}"
        else:
            where = f"{'y' if edge in ('left', 'right') else 'x'} = {at:.2f}"
        lines.append(f"| {name} | {pin['use'] if pin['use'] != 'signal' else pin['direction']} | {edge} "
                     f"| {layer} | {where} |")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    path = Path(argv[1]) if len(argv) > 1 else LEF
    try:
        size, pins = read_lef(path.read_text())
    except (OSError, ValueError) as exc:
        print(f"pins.py: {path}: {exc}")
        return 1
    print(f"kunzite_bias: {size[0]:.2f} x {size[1]:.2f} um, {len(pins)} pins (from {path.name})\n")
    print(table(size, pins))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
