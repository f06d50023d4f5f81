# ============================================================================
# ramps.py  Settling after a slow ramp and a brown-out
# ============================================================================
"""Post script of benches/ramps.spice, a crossing run by `make crossings`.

slow_ramp_us  time after the 1 ms supply ramp until every output stays within 2% of final (us)
reramp_us     the same after the re-ramp that follows the brown-out (us)

No figure unless every output conducts at the operating point (ramps.op.txt) and each final, before
the brown-out and at the end of the record, is within 2% of it.
"""
from __future__ import annotations

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, read_table, read_values, settle_time, post_main  # noqa: E402

# deck timing (s)
T_RAMP_END   = 1e-3
T_BROWN      = 1.1e-3
T_RERAMP_END = 1.131e-3
T_END        = 1.2e-3

T_GUARD = 0.2e-6
TOL     = 0.02
I_MIN   = 2.5e-6
OUTPUTS = [f"i(vms{k})" for k in range(8)] + [f"i(vmr{k})" for k in range(4)]


def figures(op: dict, t, outputs: dict) -> dict:
    """slow_ramp_us and reramp_us; raises MeasureError (no figure) on a dead or wrong final state."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise MeasureError("transient time is not a strictly increasing record")
    if t[0] > 1e-12 or t[-1] < T_END - 1e-9:
        raise MeasureError(f"transient covers {t[0]:g} .. {t[-1]:g} s, not 0 .. {T_END:g} s")
    if set(op) != set(outputs) or not outputs:
        raise MeasureError("operating point and transient name different outputs")
    slow, again = [], []
    for name, i in outputs.items():
        i = np.abs(np.asarray(i, dtype=float))
        i_op = abs(float(op[name]))
        if not i_op > I_MIN:
            raise MeasureError(f"{name}: {i_op:g} A at the operating point: the macro does not conduct")
        for t0, t1, acc, label in ((T_RAMP_END, T_BROWN - T_GUARD, slow, "slow ramp"),
                                   (T_RERAMP_END, T_END, again, "re-ramp")):
            # from the last sample at or before t0 (t0 itself need not be a sample) to t1
            a = int(np.searchsorted(t, t0, side="right")) - 1
            b = int(np.searchsorted(t, t1, side="right"))
            if a < 0 or b - a < 2:
                raise MeasureError(f"no samples from {t0:g} to {t1:g} s")
            tw, iw = t[a:b], i[a:b]
            if abs(iw[-1] - i_op) > TOL * i_op:
                raise MeasureError(f"{name}: {iw[-1]:g} A after the {label}, more than {TOL:.0%} off "
                                   f"the operating point {i_op:g} A")
            acc.append(settle_time(tw, iw, t0, tol=TOL, final=float(iw[-1])))
    return {"slow_ramp_us": max(slow) * 1e6, "reramp_us": max(again) * 1e6}


def post(folder: Path) -> dict:
    op_all = read_values(folder / "ramps.op.txt")
    missing = [n for n in OUTPUTS if n not in op_all]
    if missing:
        raise MeasureError(f"ramps.op.txt has no {missing[0]}")
    tab = read_table(folder / "ramps.tran.txt", ncols=2 * (len(OUTPUTS) + 1))
    t = tab[:, 0]
    return figures({n: op_all[n] for n in OUTPUTS}, t,
                   {n: tab[:, 2 * k + 1] for k, n in enumerate(OUTPUTS)})


def main() -> int:
    return post_main("ramps", post)

if __name__ == "__main__":
    sys.exit(main())
