# ============================================================================
# comply.py  Compliance figures from the comply bench's ramps
# ============================================================================
"""Figures of benches/comply.spice, from the files that the deck wrote in $SIGNOFF_DIR.

sink_pct   worst sink: largest |I(v) - I(0.9 V)| / I(0.9 V) over 0.4 .. 1.4 V on its pin, in %
src_pct    worst source: the same over 0 .. VDD - 0.4 V, in %
isnkK_pct, isrcK_pct   each output's own figure, for the reader
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, compliance_pct, post_main, read_bank_ramps, worst  # noqa: E402

I_DESIGN = 5e-6
V_REF = 0.9
SINK_LO, SINK_HI = 0.4, 1.4
SRC_LO, SRC_HEADROOM = 0.0, 0.4
N_SINK, N_SRC = 8, 4


def bank_pct(tab: np.ndarray, n: int, lo: float, hi: float, tag: str) -> dict[str, float]:
    """Each output's compliance figure from a ramp table [time, v(vdd), v(pin0), i(pin0), ...]."""
    if tab.shape[1] != 2 + 2 * n:
        raise MeasureError(f"{tag} ramp table has {tab.shape[1]} columns, want {2 + 2 * n}")
    out = {}
    for k in range(n):
        v, i = tab[:, 2 + 2 * k], np.abs(tab[:, 3 + 2 * k])
        out[f"{tag}{k}"] = compliance_pct(v, i, lo, hi, vref=V_REF)
    return out


def figures(run: Path) -> dict[str, float]:
    snk, src, vdd = read_bank_ramps(run, "comply", N_SINK, N_SRC, I_DESIGN)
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
