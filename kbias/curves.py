# ============================================================================
# curves.py  Output current curves for the datasheet plots
# ============================================================================
"""The datasheet's current curves, read from the run folders of `signoff sim`:

    swing bench (benches/swing.spice)  each bank's mean current against its pin voltage
    line bench (benches/line.spice)    isnk0 and isrc0 at 0.9 V against the supply

Every reader raises MeasureError on a missing corner, a missing or garbled table, a ramp that does
not span its range or a macro that does not conduct, so no curve is drawn from a hole.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import numpy as np

from kbias.measure import MeasureError, read_bank_ramps, read_table

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
N_SINK, N_SRC = 8, 4
I_DESIGN = 5e-6
V_REF = 0.9
EDGE_PCT = 2.0

SINK_SPAN = (0.0, 1.6)
SINK_WINDOW = (0.4, 1.4)
SRC_HEADROOM = 0.4
GRID_STEP = 0.002
END_TOL = 0.005
PIN_SLIP = 1e-4


# ------------------------------------------------------------------ run folders

def corner_folders(run: Path, bench: str, corners=CORNERS) -> dict[str, Path]:
    """RUN/BENCH/CORNER for every corner; a missing one fails."""
    out = {}
    for corner in corners:
        folder = Path(run) / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no run folder for corner {corner}")
        out[corner] = folder
    return out


def netlist_view(folder: Path) -> str:
    """'schematic' or 'extracted': how the macro was simulated, from the run's cells.spice banner."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines()[:20] if ln.split(",")[0].strip() == "* kunzite_bias"]
    if len(lines) != 1:
        raise MeasureError(f"{path}: want one '* kunzite_bias' line in its banner, found {len(lines)}")
    text = lines[0][len("* kunzite_bias"):].strip(" ,")
    if text == "":
        return "schematic"
    if text.startswith("extracted"):
        return "extracted"
    raise MeasureError(f"{path}: kb_core's view not understood: {lines[0]!r}")


def runs_view(folders: dict[str, Path]) -> str:
    """The one view of every corner's run; corners run on different netlists fail."""
    views = {netlist_view(f) for f in folders.values()}
    if len(views) != 1:
        raise MeasureError(f"the corners ran on different netlists: {sorted(views)}")
    return views.pop()


def view_caption(view: str) -> str:
    if view == "schematic":
        return "Schematic of every block"
    return "The whole macro extracted by Magic"


# ------------------------------------------------------------------ current against pin voltage

def bank_mean(tab: np.ndarray, n: int, lo: float, hi: float, tag: str) -> tuple[np.ndarray, np.ndarray]:
    """A bank's mean current (A) on a 2 mV grid of pin voltage from lo to hi.

    tab: ramp rows [time, v(vdd), v(pin0), i(pin0), ...]. Each output's current is interpolated at
    its own pin voltage, which must rise through the ramp and span lo .. hi."""
    if tab.shape[1] != 2 + 2 * n:
        raise MeasureError(f"{tag} ramp table has {tab.shape[1]} columns, want {2 + 2 * n}")
    if not lo < hi:
        raise MeasureError(f"{tag}: empty pin range {lo} .. {hi}")
    grid = np.linspace(lo, hi, int(round((hi - lo) / GRID_STEP)) + 1)
    amps = []
    for k in range(n):
        v, i = tab[:, 2 + 2 * k], np.abs(tab[:, 3 + 2 * k])
        if v.size < 2 or np.min(np.diff(v)) < -PIN_SLIP:
            raise MeasureError(f"{tag}{k}: its pin voltage does not rise through the ramp")
        v = np.maximum.accumulate(v)
        if v[0] > lo + END_TOL or v[-1] < hi - END_TOL:
            raise MeasureError(f"{tag}{k}: the ramp spans {v[0]:.3f} .. {v[-1]:.3f} V, not {lo:g} .. {hi:g} V")
        amps.append(np.interp(grid, v, i))
    return grid, np.mean(amps, axis=0)


def swing_curves(folder: Path) -> dict:
    """One corner's swing run: its supply and each bank's (pin voltage, mean current in A)."""
    snk, src, vdd = read_bank_ramps(folder, "swing", N_SINK, N_SRC, I_DESIGN)
    return {"vdd": vdd,
            "sink": bank_mean(snk, N_SINK, *SINK_SPAN, "isnk"),
            "source": bank_mean(src, N_SRC, 0.0, vdd, "isrc")}


def sink_edge(v: np.ndarray, i: np.ndarray, pct: float = EDGE_PCT) -> float:
    """Least pin voltage (V) above which a sink stays within pct % of its 0.9 V current, up to 0.9 V."""
    return _edge(v, i, pct, downward=True)


def source_edge(v: np.ndarray, i: np.ndarray, pct: float = EDGE_PCT) -> float:
    """Largest pin voltage (V) below which a source stays within pct % of its 0.9 V current, from 0.9 V."""
    return _edge(v, i, pct, downward=False)


def _edge(v: np.ndarray, i: np.ndarray, pct: float, downward: bool) -> float:
    if v.size < 2 or np.any(np.diff(v) <= 0) or not v[0] <= V_REF <= v[-1]:
        raise MeasureError("the curve's pin voltages must rise through 0.9 V")
    i_ref = float(np.interp(V_REF, v, i))
    if i_ref < 0.5 * I_DESIGN:
        raise MeasureError(f"{i_ref * 1e6:.3g} uA at 0.9 V: the output does not conduct")
    dev = np.abs(i / i_ref - 1.0) * 100.0 - pct
    k0 = int(np.searchsorted(v, V_REF))
    steps = range(k0 - 1, -1, -1) if downward else range(k0, v.size)
    inside = None
    for k in steps:
        if dev[k] > 0:
            if inside is None:
                raise MeasureError("the curve is outside the band next to 0.9 V")
            return float(np.interp(0.0, [dev[inside], dev[k]], [v[inside], v[k]]))
        inside = k
    raise MeasureError(f"the curve stays within {pct:g} % to the end of its range")


# ------------------------------------------------------------------ current against supply

def _line_bench():
    spec = importlib.util.spec_from_file_location("bench_line", ROOT / "benches" / "line.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def supply_curves(folder: Path) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """One corner's line run: isnk0 and isrc0 at 0.9 V (A) against the supply (V), read as the line
    bench reads them."""
    line = _line_bench()
    names = line.output_names()
    snk = read_table(folder / "line_snk.txt", ncols=2 + 2 * N_SINK)
    src = read_table(folder / "line_src.txt", ncols=2 + 2 * N_SRC)
    pts = line.currents_vs_supply(snk, read_table(folder / "line_ref_snk.txt", ncols=2), N_SINK, names[:N_SINK])
    pts.update(line.currents_vs_supply(src, read_table(folder / "line_ref_src.txt", ncols=2), N_SRC,
                                       names[N_SINK:]))
    return {bank: (np.array([p[0] for p in pts[name]]), np.array([p[1] for p in pts[name]]))
            for bank, name in (("sink", "isnk0"), ("source", "isrc0"))}
