# ============================================================================
# match.py  Figures of one match sample
# ============================================================================
"""Post script of benches/match.spice; reads the tables in $SIGNOFF_DIR.

sinkK, srcK   output K's current at 0.9 V on its pin over the reference branch's current (MN1's
              drain current) at the same transient point; sign-off takes sigma/mean over the samples
iref_ua       the reference branch's current where sink 0 is at 0.9 V

No figure unless the reference branch and every output carry more than half of 5 uA there and the
ramp brings every pin through 0.9 V.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, interp_at, read_table, post_main  # noqa: E402

I_DESIGN = 5e-6
V_EDGE = 0.9
N_SINK, N_SRC = 8, 4


def ratios(sweep: np.ndarray, iref: np.ndarray, n: int, tag: str,
           v_edge: float = V_EDGE) -> dict[str, tuple[float, float]]:
    """Per output, (I at v_edge, I_ref at the same point).

    sweep: rows [time, v(pin0), i(pin0), ...]; iref: rows [time, I_ref] at the same points.
    """
    if sweep.shape[1] != 1 + 2 * n:
        raise MeasureError(f"sweep table has {sweep.shape[1]} columns, want {1 + 2 * n}")
    if iref.shape[1] != 2:
        raise MeasureError(f"reference table has {iref.shape[1]} columns, want 2")
    if iref.shape[0] != sweep.shape[0] or not np.allclose(iref[:, 0], sweep[:, 0]):
        raise MeasureError("reference-current table does not share the sweep's points")
    out = {}
    for k in range(n):
        v, i = sweep[:, 1 + 2 * k], np.abs(sweep[:, 2 + 2 * k])
        i_at = interp_at(v, i, v_edge)
        r_at = interp_at(v, np.abs(iref[:, 1]), v_edge)
        if r_at < 0.5 * I_DESIGN:
            raise MeasureError(f"reference branch carries {r_at * 1e6:.3g} uA: the macro does not conduct")
        if i_at < 0.5 * I_DESIGN:
            raise MeasureError(f"{tag}{k} carries {i_at * 1e6:.3g} uA at {v_edge} V: not conducting")
        out[f"{tag}{k}"] = (i_at, r_at)
    return out


def figures(run: Path) -> dict[str, float]:
    snk = read_table(run / "match_snk.txt", ncols=1 + 2 * N_SINK)
    src = read_table(run / "match_src.txt", ncols=1 + 2 * N_SRC)
    ref = read_table(run / "match_ref.txt", ncols=2)
    at = ratios(snk, ref, N_SINK, "sink")
    at.update(ratios(src, ref, N_SRC, "src"))
    out = {name: i / r for name, (i, r) in at.items()}
    out["iref_ua"] = at["sink0"][1] * 1e6
    return out


def main() -> int:
    return post_main("match", figures)


if __name__ == "__main__":
    sys.exit(main())
