# ============================================================================
# enable.py  Enable figures from the enable bench's toggles and pin ramps
# ============================================================================
"""Figures of benches/enable.spice, from the files that the deck wrote in $SIGNOFF_DIR.

enable_tran.txt: time, i(vsup), i(vrs0), the eight sinks' and four sources' load currents; isnk0 is
switched off at T_SNK_OFF and on at T_SNK_ON, isrc0 off at T_SRC_OFF and on at T_SRC_ON.
enable_off.txt: time, v(vdd), v(isnk0), its tester's current, v(isrc0), its tester's current, both
outputs disabled and their pins ramped from 0 to VDD.

off_na        worst |pin current| of a disabled output with its pin anywhere in 0 .. VDD (nA)
saved_pct     least supply current saved by disabling an output, in % of its own current; a sink
              counts vdd and its load's rail, a source vdd, from which its current comes
kick_pct      worst peak shift of any other output, |I - I_before| / I_before, after any of the four
              edges (%)
settle_us     longest time, after an enable rises, until the switched output stays within 2 % of
              its final current (us)
kick_snk_off_pct, kick_snk_on_pct, kick_src_off_pct, kick_src_on_pct   kick_pct of each edge
saved_snk_pct, saved_src_pct, settle_snk_us, settle_src_us, off_snk_na, off_src_na   each output's own
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, post_main, read_table, settle_time, worst  # noqa: E402

I_DESIGN   = 5e-6
N_SINK     = 8
N_SRC      = 4
T_SNK_OFF  = 30e-6
T_SNK_ON   = 50e-6
T_SRC_OFF  = 70e-6
T_SRC_ON   = 90e-6
T_END      = 110e-6
T_HOLD     = 19.5e-6    # an edge's effects are read until T_HOLD after it
T_MEAN     = 4.5e-6     # a level is the mean over the T_MEAN before the next edge, less T_GAP
T_GAP      = 0.5e-6
SETTLE_TOL = 0.02
OFF_RATIO  = 0.01       # a disabled output must carry less than this share of its current
PIN_TOL    = 0.02       # the pin ramp must reach within this of 0 and of VDD (V)


def level(t, y, t_next):
    """Mean of y over the T_MEAN that ends T_GAP before t_next."""
    k = (t >= t_next - T_GAP - T_MEAN) & (t <= t_next - T_GAP)
    if np.count_nonzero(k) < 2:
        raise MeasureError(f"fewer than 2 samples before {t_next * 1e6:g} us")
    return float(np.mean(y[k]))


def kick(t, y, t_edge):
    """Peak |y - y_before| / y_before over the T_HOLD after t_edge, in %."""
    ref = level(t, y, t_edge)
    if ref < 0.5 * I_DESIGN:
        raise MeasureError(f"an output carries {ref * 1e6:.3g} uA before {t_edge * 1e6:g} us: not on")
    k = (t >= t_edge) & (t <= t_edge + T_HOLD)
    if np.count_nonzero(k) < 2:
        raise MeasureError(f"fewer than 2 samples after {t_edge * 1e6:g} us")
    return float(np.max(np.abs(y[k] - ref))) / ref * 100


def switched(t, y, t_off, t_on, t_next, tag):
    """(current on, current off, settle time after t_on in s) of a switched output."""
    on, off = level(t, y, t_off), level(t, y, t_on)
    final = level(t, y, t_next)
    if on < 0.5 * I_DESIGN or final < 0.5 * I_DESIGN:
        raise MeasureError(f"{tag} carries {on * 1e6:.3g} / {final * 1e6:.3g} uA while enabled: not on")
    if off > OFF_RATIO * on:
        raise MeasureError(f"{tag} carries {off * 1e6:.3g} uA while disabled: its enable did not act")
    k = (t >= t_on) & (t <= t_next - T_GAP)
    return on, off, settle_time(t[k], y[k], t_on, tol=SETTLE_TOL, final=final)


def toggle_figures(tab: np.ndarray) -> dict[str, float]:
    if tab.shape[1] != 3 + N_SINK + N_SRC:
        raise MeasureError(f"toggle table has {tab.shape[1]} columns, want {3 + N_SINK + N_SRC}")
    t = tab[:, 0]
    if not np.all(np.diff(t) > 0) or t[0] > 1e-9 or t[-1] < T_END - 1e-9:
        raise MeasureError(f"toggle record covers {t[0]:g} .. {t[-1]:g} s, not 0 .. {T_END:g} s")
    supply, rail = -tab[:, 1], -tab[:, 2]
    sinks = [np.abs(tab[:, 3 + k]) for k in range(N_SINK)]
    srcs = [np.abs(tab[:, 3 + N_SINK + k]) for k in range(N_SRC)]
    out = {}

    on, _, settle = switched(t, sinks[0], T_SNK_OFF, T_SNK_ON, T_SRC_OFF, "isnk0")
    drawn = supply + rail
    out["saved_snk_pct"] = (level(t, drawn, T_SNK_OFF) - level(t, drawn, T_SNK_ON)) / on * 100
    out["settle_snk_us"] = settle * 1e6
    on, _, settle = switched(t, srcs[0], T_SRC_OFF, T_SRC_ON, T_END + T_GAP, "isrc0")
    out["saved_src_pct"] = (level(t, supply, T_SRC_OFF) - level(t, supply, T_SRC_ON)) / on * 100
    out["settle_src_us"] = settle * 1e6

    others_snk = sinks[1:] + srcs
    others_src = sinks + srcs[1:]
    for tag, t_edge, others in (("snk_off", T_SNK_OFF, others_snk), ("snk_on", T_SNK_ON, others_snk),
                                ("src_off", T_SRC_OFF, others_src), ("src_on", T_SRC_ON, others_src)):
        out[f"kick_{tag}_pct"] = max(kick(t, y, t_edge) for y in others)
    out["kick_pct"] = worst({k: v for k, v in out.items() if k.startswith("kick_")})[1]
    out["saved_pct"] = min(out["saved_snk_pct"], out["saved_src_pct"])
    out["settle_us"] = max(out["settle_snk_us"], out["settle_src_us"])
    return out


def off_figures(tab: np.ndarray) -> dict[str, float]:
    if tab.shape[1] != 6:
        raise MeasureError(f"off-current table has {tab.shape[1]} columns, want 6")
    vdd = float(np.median(tab[:, 1]))
    if not vdd > 1.0:
        raise MeasureError(f"supply at {vdd:g} V during the pin ramps")
    out = {}
    for tag, v, i in (("snk", tab[:, 2], tab[:, 3]), ("src", tab[:, 4], tab[:, 5])):
        if v.min() > PIN_TOL or v.max() < vdd - PIN_TOL:
            raise MeasureError(f"the {tag} pin ramp spans {v.min():.3g} .. {v.max():.3g} V, not 0 .. {vdd:.3g} V")
        k = (v >= 0) & (v <= vdd)
        out[f"off_{tag}_na"] = float(np.max(np.abs(i[k]))) * 1e9
    out["off_na"] = max(out["off_snk_na"], out["off_src_na"])
    return out


def figures(run: Path) -> dict[str, float]:
    out = toggle_figures(read_table(run / "enable_tran.txt", ncols=3 + N_SINK + N_SRC))
    out.update(off_figures(read_table(run / "enable_off.txt", ncols=6)))
    return out


def main() -> int:
    return post_main("enable", figures)


if __name__ == "__main__":
    sys.exit(main())
