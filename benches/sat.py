# ============================================================================
# sat.py  Device saturation margins from the sat bench's ramps
# ============================================================================
"""Figures of benches/sat.spice, from the files that the deck wrote in $SIGNOFF_DIR.

out_mv     least |VDS| - |VDSAT| of every output's mirror MB and cascode MD, both banks, over that
           output's compliance range (sinks 0.4 .. 1.4 V, sources 0 .. VDD - 0.4 V), in mV
mirror_mv  least margin of the mirror devices MA, MB (and MA_p, MB_p) over the same ranges, in mV
Each group's own least margin is printed too; the input cascodes enter neither figure.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import (MeasureError, check_conducts, least, min_over, post_main, read_table,  # noqa: E402
                           sweep_supply)
from kbias.probe import group_margin  # noqa: E402

I_DESIGN = 5e-6
SINK_LO, SINK_HI = 0.4, 1.4
SRC_LO, SRC_HEADROOM = 0.0, 0.4
N_SINK, N_SRC = 8, 4


def read_columns(json_path: Path, txt_path: Path, scale: np.ndarray):
    """Probe columns (PREFIX.json) and their values (one wrdata file, a scale column before each value).

    Every scale column must equal the ramp's time. Returns (cols, values[point, column])."""
    try:
        cols = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{json_path}: {exc}") from exc
    if not isinstance(cols, list) or not cols:
        raise MeasureError(f"{json_path}: no probe columns")
    tab = read_table(txt_path, ncols=2 * len(cols))
    if tab.shape[0] != scale.size or not np.allclose(tab[:, 0::2], scale[:, None]):
        raise MeasureError(f"{txt_path}: its points are not the ramp's")
    return cols, tab[:, 1::2]


def bank_margins(pins: np.ndarray, cols, values, tag: str, n: int, lo: float, hi: float):
    """Least margin (V) of each group of one bank over its range.

    pins: rows of [time, v(vdd), v(pin0), ..., v(pin n-1)]. Returns {group: margin}."""
    if pins.shape[1] != 2 + n:
        raise MeasureError(f"{tag} pin table has {pins.shape[1]} columns, want {2 + n}")
    out = {}
    for grp in (f"{tag}_in_mb", f"{tag}_in_md"):
        out[grp] = min_over(pins[:, 2], group_margin(cols, values, grp), lo, hi)
    for k in range(n):
        for part in ("mb", "md"):
            grp = f"{tag}{k}_{part}"
            out[grp] = min_over(pins[:, 2 + k], group_margin(cols, values, grp), lo, hi)
    return out


def pick(margins: dict[str, float]) -> dict[str, float]:
    """The two figures (V) from every group's least margin."""
    out_dev = {g: m for g, m in margins.items() if "_in_" not in g}
    mirror = {g: m for g, m in margins.items() if g.endswith("_mb")}
    if not out_dev or not mirror:
        raise MeasureError("no output or mirror device margins")
    return {"out": least(out_dev)[1], "mirror": least(mirror)[1]}


def figures(run: Path) -> dict[str, float]:
    snk = read_table(run / "sat_snk.txt", ncols=2 + N_SINK)
    src = read_table(run / "sat_src.txt", ncols=2 + N_SRC)
    check_conducts(read_table(run / "sat_ref_snk.txt", ncols=2), snk[:, 0], "sink ramp", I_DESIGN)
    check_conducts(read_table(run / "sat_ref_src.txt", ncols=2), src[:, 0], "source ramp", I_DESIGN)
    vdd = sweep_supply(src)
    if abs(sweep_supply(snk) - vdd) > 1e-6:
        raise MeasureError("the two ramps ran at different supplies")
    cs, vs = read_columns(run / "sat_dev.json", run / "sat_dev_snk.txt", snk[:, 0])
    cr, vr = read_columns(run / "sat_dev.json", run / "sat_dev_src.txt", src[:, 0])
    margins = bank_margins(snk, cs, vs, "snk", N_SINK, SINK_LO, SINK_HI)
    margins |= bank_margins(src, cr, vr, "src", N_SRC, SRC_LO, vdd - SRC_HEADROOM)
    figs = pick(margins)
    out = {f"{g}_mv": m * 1e3 for g, m in margins.items()}
    out["out_mv"] = figs["out"] * 1e3
    out["mirror_mv"] = figs["mirror"] * 1e3
    return out


def main() -> int:
    return post_main("sat", figures)


if __name__ == "__main__":
    sys.exit(main())
