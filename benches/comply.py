"""Figures of the comply bench (benches/comply.spice), from the files that the deck wrote in $SIGNOFF_DIR.

sink_pct  worst of the eight sinks: largest |I(v) - I(0.9 V)| / I(0.9 V) over v in 0.4 .. 1.4 V, in %
src_pct   worst of the four sources: the same over v in 0 .. VDD - 0.4 V, in %
It also prints each output's own figure (isnkK_pct, isrcK_pct), for the reader.

Each edge is interpolated at exactly its voltage on the swept pin voltage; a sweep that does not bracket
an edge prints no figure (DR-8). No figure is printed unless the reference branch (MN1's drain current)
carries more than half its design current at every point of both sweeps: the macro must conduct.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, compliance_pct, read_table, worst, post_main  # noqa: E402

I_DESIGN = 5e-6
V_REF = 0.9
SINK_LO, SINK_HI = 0.4, 1.4
SRC_LO, SRC_HEADROOM = 0.0, 0.4
N_SINK, N_SRC = 8, 4


def supply(tab: np.ndarray) -> float:
    """VDD from the sweep table's v(vdd) column (column 1); it must not move during the sweep."""
    v = tab[:, 1]
    if np.ptp(v) > 1e-6:
        raise MeasureError(f"v(vdd) moves by {np.ptp(v):.3g} V during the sweep")
    if not 1.0 < v[0] < 2.5:
        raise MeasureError(f"v(vdd) = {v[0]:g} V is not a supply of this macro")
    return float(v[0])


def check_conducts(iref: np.ndarray, sweep: np.ndarray, what: str) -> None:
    """Raise unless the reference-branch table shares the sweep's points and carries > I_DESIGN / 2."""
    if iref.ndim != 2 or iref.shape[1] != 2:
        raise MeasureError(f"{what}: reference-current table must have 2 columns")
    if iref.shape[0] != sweep.shape[0] or not np.allclose(iref[:, 0], sweep[:, 0]):
        raise MeasureError(f"{what}: reference-current table does not share the sweep's points")
    low = np.abs(iref[:, 1]).min()
    if low < 0.5 * I_DESIGN:
        raise MeasureError(
            f"{what}: the reference branch carries {low * 1e6:.3g} uA at some sweep point, below half "
            f"of {I_DESIGN * 1e6:g} uA: the macro does not conduct")


def bank_pct(tab: np.ndarray, n: int, lo: float, hi: float, tag: str) -> dict[str, float]:
    """Each output's compliance figure from a sweep table [scale, v(vdd), v(pin0), i(pin0), ...]."""
    if tab.shape[1] != 2 + 2 * n:
        raise MeasureError(f"{tag} sweep table has {tab.shape[1]} columns, want {2 + 2 * n}")
    out = {}
    for k in range(n):
        v, i = tab[:, 2 + 2 * k], np.abs(tab[:, 3 + 2 * k])
        out[f"{tag}{k}"] = compliance_pct(v, i, lo, hi, vref=V_REF)
    return out


def figures(run: Path) -> dict[str, float]:
    snk = read_table(run / "comply_snk.txt", ncols=2 + 2 * N_SINK)
    src = read_table(run / "comply_src.txt", ncols=2 + 2 * N_SRC)
    check_conducts(read_table(run / "comply_ref_snk.txt", ncols=2), snk, "sink sweep")
    check_conducts(read_table(run / "comply_ref_src.txt", ncols=2), src, "source sweep")
    vdd = supply(src)
    if abs(supply(snk) - vdd) > 1e-6:
        raise MeasureError("the two sweeps ran at different supplies")
    sinks = bank_pct(snk, N_SINK, SINK_LO, SINK_HI, "isnk")
    srcs = bank_pct(src, N_SRC, SRC_LO, vdd - SRC_HEADROOM, "isrc")
    out = {f"{k}_pct": v for k, v in (sinks | srcs).items()}
    out["sink_pct"] = worst(sinks)[1]
    out["src_pct"] = worst(srcs)[1]
    return out


def main() -> int:
    return post_main("comply", figures)


if __name__ == "__main__":
    sys.exit(main())
