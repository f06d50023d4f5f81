# ============================================================================
# main.py  Output currents, reference ratio and quiescent current
# ============================================================================
"""Figures of benches/main.spice, from the files that the deck wrote in $SIGNOFF_DIR.

dev_pct        worst output: |I(0.9 V) - 5 uA| / 5 uA, in %
ratio_dev_pct  worst output: |I(0.9 V) / I_ref - 1|, in %, I_ref being MN1's drain current at the same point
iq_ua          supply current after power-up less the four source outputs, in uA
isnkK_ua, isrcK_ua   each output's current at 0.9 V, for the reader
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, dev_pct, interp_at, read_table, worst, post_main  # noqa: E402

I_DESIGN = 5e-6
V_EDGE = 0.9
N_SINK, N_SRC = 8, 4


def output_names() -> list[str]:
    return [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]


def currents_at(ramp: np.ndarray, iref: np.ndarray, n: int, v_edge: float = V_EDGE):
    """Each output's current and the reference current at the ramp point where its pin is at v_edge.

    ramp: rows of [time, v(pin0), i(pin0), v(pin1), i(pin1), ...]; iref: rows of [time, I_ref].
    Currents are taken as magnitudes (a sink's 0 V source reads the same sign as a source's here).
    """
    if ramp.shape[1] != 1 + 2 * n:
        raise MeasureError(f"ramp table has {ramp.shape[1]} columns, want {1 + 2 * n}")
    if iref.shape[0] != ramp.shape[0] or not np.allclose(iref[:, 0], ramp[:, 0]):
        raise MeasureError("reference-current table does not share the ramp's points")
    out = []
    for k in range(n):
        v, i = ramp[:, 1 + 2 * k], np.abs(ramp[:, 2 + 2 * k])
        out.append((interp_at(v, i, v_edge), interp_at(v, np.abs(iref[:, 1]), v_edge)))
    return out


def check_powered(tran_last: np.ndarray, curves: list[tuple[np.ndarray, np.ndarray]], names, tol=0.02):
    """Raise unless every transient output current is live and on its ramp's curve."""
    for k, (v, i) in enumerate(curves):
        vt, it = tran_last[2 * k], abs(tran_last[2 * k + 1])
        if it < 0.5 * I_DESIGN:
            raise MeasureError(f"{names[k]} carries {it * 1e6:.3g} uA after power-up: the macro did not start")
        idc = interp_at(v, i, vt)
        if abs(it - idc) > tol * idc:
            raise MeasureError(
                f"{names[k]}: {it * 1e6:.4g} uA after power-up but {idc * 1e6:.4g} uA on the ramp's curve")


def figures(run: Path) -> dict[str, float]:
    tran = read_table(run / "main_tran.txt", ncols=2 + 2 * (N_SINK + N_SRC))
    snk = read_table(run / "main_snk.txt", ncols=1 + 2 * N_SINK)
    src = read_table(run / "main_src.txt", ncols=1 + 2 * N_SRC)
    ref_snk = read_table(run / "main_ref_snk.txt", ncols=2)
    ref_src = read_table(run / "main_ref_src.txt", ncols=2)
    names = output_names()
    last = tran[-1]
    curves = [(snk[:, 1 + 2 * k], np.abs(snk[:, 2 + 2 * k])) for k in range(N_SINK)]
    curves += [(src[:, 1 + 2 * k], np.abs(src[:, 2 + 2 * k])) for k in range(N_SRC)]
    check_powered(last[2:], curves, names)
    at = currents_at(snk, ref_snk, N_SINK) + currents_at(src, ref_src, N_SRC)
    dev = {n: dev_pct(i, I_DESIGN) for n, (i, _) in zip(names, at)}
    ratio = {n: dev_pct(i / r, 1.0) for n, (i, r) in zip(names, at)}
    i_src = sum(abs(last[2 + 2 * (N_SINK + k) + 1]) for k in range(N_SRC))
    iq = abs(last[1]) - i_src
    out = {f"{n}_ua": i * 1e6 for n, (i, _) in zip(names, at)}
    out["iref_ua"] = at[0][1] * 1e6
    out["dev_pct"] = worst(dev)[1]
    out["ratio_dev_pct"] = worst(ratio)[1]
    out["iq_ua"] = iq * 1e6
    return out


def main() -> int:
    return post_main("main", figures)


if __name__ == "__main__":
    sys.exit(main())
