# ============================================================================
# swing.py  Output swing figures from the swing bench's ramps
# ============================================================================
"""Figures of benches/swing.spice, from the files that the deck wrote in $SIGNOFF_DIR.

isnk_ua, isrc_ua      bank mean current at 0.9 V on the pins, in uA
snk_edge_mv           least pin voltage above which the sink bank mean stays within 2 % of its 0.9 V value
src_headroom_mv       VDD less the largest pin voltage below which the source bank mean stays within 2 %
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.curves import V_REF, sink_edge, source_edge, swing_curves  # noqa: E402
from kbias.measure import post_main  # noqa: E402


def figures(run: Path) -> dict[str, float]:
    curves = swing_curves(run)
    v_snk, i_snk = curves["sink"]
    v_src, i_src = curves["source"]
    return {"isnk_ua": float(np.interp(V_REF, v_snk, i_snk)) * 1e6,
            "isrc_ua": float(np.interp(V_REF, v_src, i_src)) * 1e6,
            "snk_edge_mv": sink_edge(v_snk, i_snk) * 1e3,
            "src_headroom_mv": (curves["vdd"] - source_edge(v_src, i_src)) * 1e3}


def main() -> int:
    return post_main("swing", figures)


if __name__ == "__main__":
    sys.exit(main())
