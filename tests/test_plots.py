# ============================================================================
# test_plots.py  Datasheet curves and their plots on synthetic runs
# ============================================================================
import math

import numpy as np
import pytest
from test_line import tables as line_tables

from benchmod import load
from kbias import curves, plots
from kbias.measure import MeasureError

swing = load("swing")
I0 = 5e-6
TAU = 0.05
EDGE = -TAU * math.log(0.02)   # 2 % below the flat current of 1 - exp(-v / TAU)
SCHEMATIC = "* The cells of bench swing\n* kunzite_bias\n* kb_vkp\n.subckt x a\n.ends x\n"
EXTRACTED = "* The cells of bench swing\n* kunzite_bias, extracted by Magic\n* kb_vkp\n"


# ------------------------------------------------------------------ synthetic runs

def ramp(n, vdd, lo, hi, amps, sign=-1.0, points=900):
    """Rows [time, vdd, v(pin0), i(pin0), ...]: output k's pin runs lo .. hi plus 0.5 mV k, its current
    amps(k, pin) with ngspice's sign."""
    time = np.linspace(50e-6, 2e-3, points)
    rows = [time, np.full(points, vdd)]
    for k in range(n):
        pin = np.linspace(lo, hi, points) + 0.5e-3 * k
        rows += [pin, sign * amps(k, pin)]
    return np.column_stack(rows)


def sink_amps(k, pin):
    return I0 * (1 + 0.02 * k) * (1 - np.exp(-np.clip(pin, 0, None) / TAU))


def source_amps(vdd):
    return lambda k, pin: I0 * (1 + 0.02 * k) * (1 - np.exp(-np.clip(vdd - pin, 0, None) / TAU))


def write_swing(folder, vdd=1.8, snk=None, src=None, ref=I0, view=SCHEMATIC):
    folder.mkdir(parents=True, exist_ok=True)
    snk = ramp(8, vdd, 0.0, 1.8, sink_amps) if snk is None else snk
    src = ramp(4, vdd, -0.3, vdd - 0.003, source_amps(vdd)) if src is None else src
    np.savetxt(folder / "swing_snk.txt", snk)
    np.savetxt(folder / "swing_src.txt", src)
    np.savetxt(folder / "swing_ref_snk.txt", np.column_stack([snk[:, 0], np.full(len(snk), ref)]))
    np.savetxt(folder / "swing_ref_src.txt", np.column_stack([src[:, 0], np.full(len(src), ref)]))
    (folder / "cells.spice").write_text(view)


def write_swing_run(run, skip=None, view=SCHEMATIC):
    for corner, vdd in zip(curves.CORNERS, (1.8, 1.62, 1.98, 1.62, 1.98)):
        if corner != skip:
            write_swing(run / "swing" / corner, vdd=vdd, view=view)


def write_line(folder, snk_slope=0.02, src_slope=0.05):
    folder.mkdir(parents=True, exist_ok=True)
    snk, rs = line_tables(8, [snk_slope] * 8)
    src, rr = line_tables(4, [src_slope] * 4, sign=-1.0)
    np.savetxt(folder / "line_snk.txt", snk)
    np.savetxt(folder / "line_ref_snk.txt", rs)
    np.savetxt(folder / "line_src.txt", src)
    np.savetxt(folder / "line_ref_src.txt", rr)
    (folder / "cells.spice").write_text(SCHEMATIC)


# ------------------------------------------------------------------ current against pin voltage

def test_bank_mean_known_answer():
    # outputs at 1.00 .. 1.14 of 5 uA: mean 1.07; each is read at its own pin, 0.5 mV apart
    v, i = curves.bank_mean(ramp(8, 1.8, 0.0, 1.8, sink_amps), 8, 0.0, 1.6, "isnk")
    assert v[0] == 0.0 and v[-1] == pytest.approx(1.6)
    assert np.interp(0.9, v, i) == pytest.approx(1.07 * I0, rel=1e-4)
    assert np.interp(TAU, v, i) == pytest.approx(1.07 * I0 * (1 - math.exp(-1)), rel=2e-3)


@pytest.mark.parametrize("lo, hi", [(0.05, 1.8), (0.0, 1.5)])
def test_bank_mean_short_ramp_fails(lo, hi):
    with pytest.raises(MeasureError, match="spans"):
        curves.bank_mean(ramp(8, 1.8, lo, hi, sink_amps), 8, 0.0, 1.6, "isnk")


def test_bank_mean_falling_pin_and_columns_fail():
    tab = ramp(8, 1.8, 0.0, 1.8, sink_amps)
    bad = tab.copy()
    bad[400, 4] -= 0.01
    with pytest.raises(MeasureError, match="isnk1"):
        curves.bank_mean(bad, 8, 0.0, 1.6, "isnk")
    with pytest.raises(MeasureError, match="columns"):
        curves.bank_mean(tab[:, :-2], 8, 0.0, 1.6, "isnk")


def test_edges_known_answer_and_swapped():
    v = np.linspace(0.0, 1.8, 901)
    snk = I0 * (1 - np.exp(-v / TAU))
    src = I0 * (1 - np.exp(-(1.8 - v) / TAU))
    assert curves.sink_edge(v, snk) == pytest.approx(EDGE, abs=1e-3)
    assert curves.source_edge(v, src) == pytest.approx(1.8 - EDGE, abs=1e-3)
    assert curves.sink_edge(v, snk, pct=1.0) > curves.sink_edge(v, snk)
    with pytest.raises(MeasureError, match="stays within"):
        curves.source_edge(v, snk)
    with pytest.raises(MeasureError, match="stays within"):
        curves.sink_edge(v, src)


def test_edge_of_a_dead_output_fails():
    v = np.linspace(0.0, 1.8, 901)
    with pytest.raises(MeasureError, match="does not conduct"):
        curves.sink_edge(v, 1e-9 * np.ones_like(v))


def test_swing_bench_figures(tmp_path):
    write_swing(tmp_path, vdd=1.62)
    f = swing.figures(tmp_path)
    assert f["isnk_ua"] == pytest.approx(5.35, rel=1e-3)
    assert f["isrc_ua"] == pytest.approx(5.15, rel=1e-3)
    assert f["snk_edge_mv"] == pytest.approx(EDGE * 1e3, abs=2)
    assert f["src_headroom_mv"] == pytest.approx(EDGE * 1e3, abs=2)


def test_swing_inputs_that_fail(tmp_path):
    write_swing(tmp_path / "dead", ref=1e-7)
    with pytest.raises(MeasureError, match="does not conduct"):
        curves.swing_curves(tmp_path / "dead")
    write_swing(tmp_path / "short", src=ramp(4, 1.8, -0.3, 1.6, source_amps(1.8)))
    with pytest.raises(MeasureError, match="isrc0"):
        curves.swing_curves(tmp_path / "short")
    write_swing(tmp_path / "supplies", snk=ramp(8, 1.62, 0.0, 1.8, sink_amps))
    with pytest.raises(MeasureError, match="different supplies"):
        curves.swing_curves(tmp_path / "supplies")
    write_swing(tmp_path / "garbled")
    (tmp_path / "garbled" / "swing_src.txt").write_text("0 1.8 0.1 nan 0.1 1 0.1 1 0.1 1\n")
    with pytest.raises(MeasureError):
        curves.swing_curves(tmp_path / "garbled")
    write_swing(tmp_path / "missing")
    (tmp_path / "missing" / "swing_ref_src.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        curves.swing_curves(tmp_path / "missing")


# ------------------------------------------------------------------ views and corners

def test_netlist_view(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert curves.netlist_view(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert curves.netlist_view(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench swing\n* kunzite_bias, from somewhere\n")
    with pytest.raises(MeasureError, match="not understood"):
        curves.netlist_view(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench swing\n* kb_vkp\n")
    with pytest.raises(MeasureError, match="kunzite_bias"):
        curves.netlist_view(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        curves.netlist_view(tmp_path)


def test_mixed_views_fail(tmp_path):
    write_swing_run(tmp_path)
    (tmp_path / "swing" / "ff_hot" / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(MeasureError, match="different netlists"):
        curves.runs_view(curves.corner_folders(tmp_path, "swing"))


# ------------------------------------------------------------------ current against supply

def test_supply_curves_known_answer(tmp_path):
    # isnk0 at 2 %/V, isrc0 at 5 %/V about 5 uA at 1.80 V
    write_line(tmp_path)
    got = curves.supply_curves(tmp_path)
    vdd, amps = got["sink"]
    assert vdd[0] == pytest.approx(1.62) and vdd[-1] == pytest.approx(1.98) and len(vdd) == 7
    assert amps[0] == pytest.approx(I0 * (1 - 0.02 * 0.18), rel=1e-5)
    vdd, amps = got["source"]
    assert amps[-1] == pytest.approx(I0 * (1 + 0.05 * 0.18), rel=1e-5)
    assert amps[0] < amps[-1]


def test_supply_curves_missing_and_garbled_fail(tmp_path):
    write_line(tmp_path)
    (tmp_path / "line_snk.txt").write_text("1 2 3\n")
    with pytest.raises(MeasureError, match="columns"):
        curves.supply_curves(tmp_path)
    (tmp_path / "line_snk.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        curves.supply_curves(tmp_path)


# ------------------------------------------------------------------ plots

def test_output_voltage_plot(tmp_path):
    write_swing_run(tmp_path)
    out = plots.current_vs_output_voltage(tmp_path, tmp_path)
    assert out.name == "current_vs_output_voltage.png"
    assert 1000 < out.stat().st_size < 60_000


def test_supply_plot(tmp_path):
    for corner in curves.CORNERS:
        write_line(tmp_path / "line" / corner)
    out = plots.current_vs_supply(tmp_path, tmp_path)
    assert out.name == "current_vs_supply.png"
    assert 1000 < out.stat().st_size < 60_000


@pytest.mark.parametrize("plot, bench", [("compliance", "swing"), ("supply", "line")])
def test_missing_corner_writes_no_plot(tmp_path, plot, bench):
    if bench == "swing":
        write_swing_run(tmp_path, skip="ss_hot")
    else:
        for corner in curves.CORNERS[:-1]:
            write_line(tmp_path / "line" / corner)
    out = tmp_path / "out"
    assert plots.main(["plots", plot, str(tmp_path), str(out)]) == 1
    assert not list(out.glob("*.png"))
