# ============================================================================
# line.py  Line regulation of every output at 0.9 V
# ============================================================================
"""Figures of benches/line.spice, from the files that the deck wrote in $SIGNOFF_DIR.

dev_pct      worst output: (largest - least current at 0.9 V on its pin over the supply values 1.62 ..
             1.98 V) / its current at 1.80 V, in %
isnkK_pct, isrcK_pct   each output's own figure, for the reader
worst_out    index of the worst output (0..7 isnk0..7, 8..11 isrc0..3), for the reader
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, interp_at, read_table, worst, post_main  # noqa: E402

I_DESIGN = 5e-6
V_EDGE = 0.9
N_SINK, N_SRC = 8, 4
VDD_LO, VDD_MID, VDD_HI = 1.62, 1.80, 1.98
VDD_TOL = 1e-3


def output_names() -> list[str]:
    return [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]


def split_by_supply(ramp: np.ndarray, iref: np.ndarray) -> list[tuple[float, np.ndarray, np.ndarray]]:
    """Split appended ramps (rows [time, vdd, v(pin0), i(pin0), ...]) into one block per supply value.

    iref: rows [rail, I_ref] at the same points. Returns [(vdd, block, iref_block)] in supply order.
    """
    if iref.shape[0] != ramp.shape[0] or not np.allclose(iref[:, 0], ramp[:, 0]):
        raise MeasureError("reference-current table does not share the ramp's points")
    vdd = ramp[:, 1]
    out = []
    start = 0
    for k in range(1, len(vdd) + 1):
        if k == len(vdd) or abs(vdd[k] - vdd[start]) > VDD_TOL:
            out.append((float(vdd[start]), ramp[start:k], iref[start:k]))
            start = k
    ref_at = [float(r[0, 1]) for _, _, r in out]
    if len(out) > 1 and len(set(ref_at)) == 1:
        raise MeasureError("the reference current is the same to the last digit at every supply value:"
                           " device values were not recorded per point")
    vals = [v for v, _, _ in out]
    if len(set(np.round(vals, 3))) != len(vals):
        raise MeasureError(f"supply values repeat in the ramps: {vals}")
    for want in (VDD_LO, VDD_MID, VDD_HI):
        if not any(abs(v - want) <= VDD_TOL for v in vals):
            raise MeasureError(f"the ramps have no point at VDD = {want} V (has {vals})")
    if min(vals) < VDD_LO - VDD_TOL or max(vals) > VDD_HI + VDD_TOL:
        raise MeasureError(f"supply values outside {VDD_LO} .. {VDD_HI} V: {vals}")
    return sorted(out, key=lambda t: t[0])


def currents_vs_supply(ramp: np.ndarray, iref: np.ndarray, n: int, names: list[str],
                       v_edge: float = V_EDGE) -> dict[str, list[tuple[float, float]]]:
    """Per output, [(vdd, I at v_edge)] over the supply values; checks that the macro conducts."""
    if ramp.shape[1] != 2 + 2 * n:
        raise MeasureError(f"ramp table has {ramp.shape[1]} columns, want {2 + 2 * n}")
    if iref.shape[1] != 2:
        raise MeasureError(f"reference table has {iref.shape[1]} columns, want 2")
    out: dict[str, list[tuple[float, float]]] = {nm: [] for nm in names}
    for vdd, blk, rblk in split_by_supply(ramp, iref):
        for k, nm in enumerate(names):
            v, i = blk[:, 2 + 2 * k], np.abs(blk[:, 3 + 2 * k])
            i_at = interp_at(v, i, v_edge)
            r_at = interp_at(v, np.abs(rblk[:, 1]), v_edge)
            if r_at < 0.5 * I_DESIGN:
                raise MeasureError(
                    f"reference branch carries {r_at * 1e6:.3g} uA at VDD {vdd:.3f} V ({nm} at {v_edge} V):"
                    " the macro does not conduct")
            if i_at < 0.5 * I_DESIGN:
                raise MeasureError(f"{nm} carries {i_at * 1e6:.3g} uA at VDD {vdd:.3f} V: not conducting")
            out[nm].append((vdd, i_at))
    return out


def line_pct(points: list[tuple[float, float]]) -> float:
    """(max - min) of the current over the supply values, relative to its value at VDD_MID, in %."""
    mid = [i for v, i in points if abs(v - VDD_MID) <= VDD_TOL]
    if len(mid) != 1:
        raise MeasureError(f"want one point at VDD = {VDD_MID} V, found {len(mid)}")
    if not mid[0] > 0:
        raise MeasureError(f"current at VDD = {VDD_MID} V is {mid[0]:g} A")
    cur = [i for _, i in points]
    return (max(cur) - min(cur)) / mid[0] * 100.0


def figures(run: Path) -> dict[str, float]:
    names = output_names()
    snk = read_table(run / "line_snk.txt", ncols=2 + 2 * N_SINK)
    src = read_table(run / "line_src.txt", ncols=2 + 2 * N_SRC)
    ref_snk = read_table(run / "line_ref_snk.txt", ncols=2)
    ref_src = read_table(run / "line_ref_src.txt", ncols=2)
    pts = currents_vs_supply(snk, ref_snk, N_SINK, names[:N_SINK])
    pts.update(currents_vs_supply(src, ref_src, N_SRC, names[N_SINK:]))
    dev = {nm: line_pct(pts[nm]) for nm in names}
    name, value = worst(dev)
    out = {f"{nm}_pct": dev[nm] for nm in names}
    out["worst_out"] = float(names.index(name))
    out["dev_pct"] = value
    return out


def main() -> int:
    return post_main("line", figures)


if __name__ == "__main__":
    sys.exit(main())
