# ============================================================================
# loopgain.py  Loop gain from Tian's two AC runs
# ============================================================================
"""Loop gain of a loop broken at one node by Tian's probe, from two AC runs.

The probe is a series voltage source VP from the receiving node x to the driving node y
(v(x) - v(y) = VP, ngspice `vp x y`) and a current source IP into x (`ip 0 x`). Run 1 drives
VP with AC 1 and IP with 0, run 2 the reverse; each run records v(x) and i(vp), the current
from x through VP into y. With D = 2 (I1 V2 - V1 I2) + V1 + I2,

    T = D / (D - 1)

is the loop gain in the convention in which the closed loop goes as 1 / (1 - T): a positive-
feedback loop of gain 0.6 gives T = +0.6, a negative-feedback one of gain 0.6 gives -0.6. For
a node whose two sides see admittances Y11 (x) and Y22 (y) and couple through Y21 (the current
into the network at y per volt at x) and Y12 (the reverse), T = -(Y21 + Y12) / (Y11 + Y22), so both sides load the loop.
"""
from __future__ import annotations

import math

import numpy as np

from kbias.measure import MeasureError

# |Im T| / |T| at the lowest frequency above which that point is not yet DC
FLAT_TOL = 0.01
# |T| within this fraction of its largest counts as the peak; the lowest such frequency is given
PEAK_TOL = 1e-6


def ac_run(table: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, v(x) and i(vp) from a wrdata table [f, re v, im v, re i, im i]."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5:
        raise MeasureError(f"{what}: want 5 columns (f, re/im of v(x), re/im of i(vp)), got {table.shape}")
    if table.shape[0] < 2:
        raise MeasureError(f"{what}: {table.shape[0]} frequency point(s), need at least 2")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{what}: non-finite data")
    f = table[:, 0]
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise MeasureError(f"{what}: frequencies are not positive and increasing")
    return f, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def tian(v1, i1, v2, i2) -> np.ndarray:
    """Loop gain T (closed loop as 1 / (1 - T)) from run 1 (VP driven) and run 2 (IP driven)."""
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.ndim != 1 or v1.size == 0:
        raise MeasureError("the four AC vectors must be 1-D and of one length")
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(np.abs(d - 1.0) < 1e-12):
        raise MeasureError("D = 1 at some frequency: the loop gain is infinite there")
    return d / (d - 1.0)


def loop_gain(run_v: np.ndarray, run_i: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and T from the tables of the voltage-injection and the current-injection runs."""
    f1, v1, i1 = ac_run(run_v, "voltage-injection run")
    f2, v2, i2 = ac_run(run_i, "current-injection run")
    if f1.size != f2.size or not np.allclose(f1, f2, rtol=1e-9, atol=0.0):
        raise MeasureError("the two AC runs do not share their frequencies")
    return f1, tian(v1, i1, v2, i2)


def figures(f, t, f_lo: float, f_hi: float) -> dict[str, float]:
    """dc_gain (signed T at f_lo), peak_gain (largest |T|) and peak_mhz (where it is).

    On a plateau peak_mhz is its lowest frequency, so noise in the last digits cannot move it.

    The run must span exactly f_lo .. f_hi, and T at f_lo must be flat (real within FLAT_TOL)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise MeasureError("frequency and loop gain must be 1-D, of one length, with 2 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("non-finite frequency or loop gain")
    if not np.all(np.diff(f) > 0):
        raise MeasureError("frequencies are not increasing")
    if not (math.isclose(f[0], f_lo, rel_tol=1e-6) and math.isclose(f[-1], f_hi, rel_tol=1e-6)):
        raise MeasureError(f"AC runs {f[0]:g} .. {f[-1]:g} Hz, want {f_lo:g} .. {f_hi:g}")
    mag = np.abs(t)
    if mag[0] == 0.0 or abs(t[0].imag) > FLAT_TOL * mag[0]:
        raise MeasureError(f"T at {f[0]:g} Hz is {t[0]:.4g}: not flat there, no DC figure")
    k = int(np.argmax(mag >= mag.max() * (1.0 - PEAK_TOL)))
    return {"dc_gain": float(t[0].real), "peak_gain": float(mag[k]), "peak_mhz": float(f[k]) / 1e6}
