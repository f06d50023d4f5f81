# ============================================================================
# test_measure.py  Known answers of kbias.measure
# ============================================================================
"""Known-answer tests of kbias.measure. Inputs live in tests/cases/."""

import math
from pathlib import Path

import numpy as np
import pytest

from kbias import measure

from kbias.measure import (Device, MeasureError, compliance_pct, dev_pct, find, flatten,
                           interp_at, least, min_over, read_blocks, read_table, read_values,
                           settle_time, total_w, units, values_over, worst)

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------ interpolation

def test_interp_line_both_directions():
    x = np.linspace(0.0, 1.8, 19)
    y = 2 * x + 1
    assert interp_at(x, y, 0.55) == pytest.approx(2.1, rel=1e-12)
    assert interp_at(x[::-1], y[::-1], 0.55) == pytest.approx(2.1, rel=1e-12)
    assert interp_at(x, y, 1.8) == pytest.approx(4.6, rel=1e-12)  # end point is inside


def test_interp_rejects_bad_sweeps():
    x = np.linspace(0.0, 1.8, 19)
    with pytest.raises(MeasureError, match="does not bracket"):
        interp_at(x, 2 * x + 1, 1.81)
    with pytest.raises(MeasureError, match="monotonic"):
        interp_at([0.0, 0.2, 0.1, 0.3], [1, 2, 3, 4], 0.15)
    with pytest.raises(MeasureError, match="lengths"):
        interp_at([0.0, 1.0, 2.0], [1.0, 2.0], 0.5)
    with pytest.raises(MeasureError, match="at least 2"):
        interp_at([0.0], [1.0], 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        interp_at([0.0, 1.0, 2.0], [1.0, np.nan, 2.0], 0.5)


def test_values_over_ends_and_inside():
    x = np.array([0.0, 0.5, 1.0, 1.5])
    y = 10 * x
    assert values_over(x, y, 0.25, 1.0) == pytest.approx([2.5, 5.0, 10.0])
    assert values_over(x[::-1], y[::-1], 0.25, 1.0) == pytest.approx([2.5, 5.0, 10.0])
    with pytest.raises(MeasureError, match="lo"):
        values_over(x, y, 1.0, 0.25)
    assert min_over(x, 3.0 - x, 0.25, 1.2) == pytest.approx(1.8)


# ------------------------------------------------------------ compliance

V = np.linspace(0.3, 1.5, 121)  # sweep wider than the 0.4 .. 1.4 range


def test_compliance_linear_load():
    i = 5e-6 * (1 + 0.01 * (V - 0.9))
    assert compliance_pct(V, i, 0.4, 1.4) == pytest.approx(0.5, rel=1e-6)
    assert compliance_pct(V[::-1], i[::-1], 0.4, 1.4) == pytest.approx(0.5, rel=1e-6)


def test_compliance_low_edge_vs_high_edge():
    knots = [0.3, 0.4, 0.9, 1.4, 1.5]  # outside 0.4 .. 1.4 the current collapses: not counted
    low = np.interp(V, knots, [1e-6, 4.9e-6, 5e-6, 5e-6, 9e-6])
    high = np.interp(V, knots, [1e-6, 5e-6, 5e-6, 5.15e-6, 9e-6])
    assert compliance_pct(V, low, 0.4, 1.4) == pytest.approx(2.0, rel=1e-6)
    assert compliance_pct(V, high, 0.4, 1.4) == pytest.approx(3.0, rel=1e-6)
    # a sink current is negative in ngspice's sign: the ratio is the same
    assert compliance_pct(V, -high, 0.4, 1.4) == pytest.approx(3.0, rel=1e-6)


def test_compliance_must_bracket():
    v = np.linspace(0.45, 1.4, 96)
    with pytest.raises(MeasureError, match="does not bracket"):
        compliance_pct(v, 5e-6 * np.ones_like(v), 0.4, 1.4)
    with pytest.raises(MeasureError, match="1e-12"):
        compliance_pct(V, np.zeros_like(V), 0.4, 1.4)
    with pytest.raises(MeasureError, match="vref"):
        compliance_pct(V, 5e-6 * np.ones_like(V), 0.4, 0.8)


def test_dev_pct():
    assert dev_pct(5.1e-6, 5e-6) == pytest.approx(2.0)
    assert dev_pct(-5.1e-6, -5e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        dev_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        dev_pct(float("nan"), 1.0)


# ------------------------------------------------------------ ranking

def test_worst_least_both_orders():
    a = {"ss_-40": 1.2, "ff_125": 3.4, "tt_27": -5.0}
    b = dict(reversed(list(a.items())))
    assert worst(a) == worst(b) == ("ff_125", 3.4)
    assert least(a) == least(b) == ("tt_27", -5.0)  # -5 ranks as a number, not |-5|
    assert worst({"x": 1.0, "y": 1.0}) == ("x", 1.0)  # tie: first given
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        least({"a": 1.0, "b": float("nan")})


# ------------------------------------------------------------ settling

T0 = 1e-6
T = np.linspace(0.0, 20e-6, 20001)  # 1 ns steps


def test_settle_first_order():
    tau = 1e-6
    y = np.where(T >= T0, 5e-6 * (1 - np.exp(-(T - T0) / tau)), 0.0)
    ts = settle_time(T, y, T0)
    assert ts == pytest.approx(tau * math.log(50), rel=0.01)  # 3.912 us
    assert settle_time(T, -y, T0) == pytest.approx(ts)  # sink sign


def test_settle_already_settled():
    y = 5e-6 * (1 + 0.001 * np.sin(T * 1e6))
    assert settle_time(T, y, T0) == 0.0


def test_settle_dead_output():
    with pytest.raises(MeasureError, match="dead"):
        settle_time(T, np.zeros_like(T), T0)


def test_settle_ring_from_both_sides():
    # final 1.0, band 0.02; last excursion 1.05 (above) at 4 us back to 1.0 at 5 us:
    # leaves the band at 4 + 0.03/0.05 = 4.6 us, i.e. 3.6 us after T0.
    kt = [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 20e-6]
    above = np.interp(T, kt, [0, 0, 1.2, 0.9, 1.05, 1.0, 1.0])
    below = 2.0 - above  # mirror: last excursion 0.95, below final
    assert settle_time(T, above, T0) == pytest.approx(3.6e-6, rel=1e-6)
    assert settle_time(T, below, T0) == pytest.approx(3.6e-6, rel=1e-6)
    # a later, smaller excursion on the other side decides if it leaves the band
    late = above + np.interp(T, [0, 6e-6, 7e-6, 8e-6, 20e-6], [0, 0, -0.04, 0, 0])
    assert settle_time(T, late, T0) == pytest.approx(6.5e-6, rel=1e-6)


def test_settle_garbled():
    y = np.ones_like(T)
    with pytest.raises(MeasureError, match="increasing"):
        settle_time(T[::-1], y, T0)
    with pytest.raises(MeasureError, match="lengths"):
        settle_time(T, y[:-1], T0)
    yn = y.copy()
    yn[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settle_time(T, yn, T0)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(T, y, 21e-6)
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(T, y, T0, final=2.0)


# ------------------------------------------------------------ readers

def test_read_values_good():
    # written by ngspice 45: print @m...[vdsat] v(g) i(vd) > file
    v = read_values(CASES / "values_good.txt")
    dev = Device("xdut.xm1", "sky130_fd_pr__nfet_01v8", "d", "g", "0", "0", {})
    assert v[dev.op("vdsat")] == pytest.approx(0.2266469)
    assert v["v(g)"] == 0.8
    assert v["i(vd)"] == pytest.approx(-3.86532e-06)


@pytest.mark.parametrize("name, msg", [
    ("missing.txt", "no such file"), ("empty.txt", "empty"),
    ("values_garbled.txt", "NAME = NUMBER"), ("values_dup.txt", "twice"),
    ("values_nan.txt", "non-finite")])
def test_read_values_bad(name, msg):
    with pytest.raises(MeasureError, match=msg):
        read_values(CASES / name)


def test_read_blocks():
    b = read_blocks(CASES / "blocks_good.txt")
    assert [blk["vout"] for blk in b] == [0.4, 0.9, 1.4]
    assert b[2]["i(vsnk0)"] == -5.025e-06
    for name, msg in [("missing.txt", "no such file"), ("empty.txt", "empty"),
                      ("blocks_garbled.txt", "marker"), ("values_good.txt", "marker")]:
        with pytest.raises(MeasureError, match=msg):
            read_blocks(CASES / name)


def test_read_table():
    h = read_table(CASES / "table_header.txt", ncols=2)  # wrdata with wr_vecnames
    assert h.shape == (7, 2)
    assert h[3, 0] == 0.9 and h[3, 1] == pytest.approx(-3.85358017e-06)
    p = read_table(CASES / "table_plain.txt")
    assert p.shape == (7, 4)
    for name, msg in [("missing.txt", "no such file"), ("empty.txt", "empty"),
                      ("table_ragged.txt", "ragged"), ("table_text.txt", "not a number"),
                      ("table_nan.txt", "non-finite"), ("table_plain.txt", "expected 2")]:
        with pytest.raises(MeasureError, match=msg):
            read_table(CASES / name, ncols=2 if name == "table_plain.txt" else None)


# ------------------------------------------------------------ netlists

TOP = "xdut vdd 0 pd isnk0 isnk1 kb_core"


@pytest.fixture(params=["core_hand.spice", "core_extracted.spice"])
def devs(request):
    return flatten([str(CASES / request.param)], TOP)


def test_flatten_diode(devs):
    mn1 = find(devs, model="nfet", d="xdut.nb", g="xdut.nb", s="0")
    assert len(mn1) == 1
    assert total_w(mn1) == pytest.approx(2.0) and mn1[0].b == "0"
    pdn = find(devs, g="pd")
    assert len(pdn) == 1 and pdn[0].d == "xdut.nb"  # 'pd=' parameters are not nets


def test_flatten_mirror_units(devs):
    mirror = find(devs, model="nfet", g="xdut.nbs", s="0")
    assert len(mirror) == 5 and units(mirror) == 5
    assert total_w(mirror) == pytest.approx(10.0)


def test_flatten_parallel_units(devs):
    (casc,) = find(devs, model="nfet", d="isnk1")
    par = find(devs, d=casc.s, g="xdut.nbs", s="0")
    assert units(par) == 4 and total_w(par) == pytest.approx(8.0)
    # the pmos diode is one line with m=2 by hand, two lines extracted
    pdio = [x for x in find(devs, model="pfet", s="vdd") if x.d == x.g]
    assert units(pdio) == 2 and total_w(pdio) == pytest.approx(8.0)


def test_flatten_other_kit_cells(devs):
    (r,) = find(devs, model="res_high_po")
    assert r.g == "0" and r.b == ""
    (c,) = find(devs, model="cap_mim")
    assert c.g == "vdd" and c.s == "" and c.b == ""


def test_flatten_paths_and_op():
    devs = flatten([str(CASES / "core_hand.spice")], TOP)
    (mn1,) = find(devs, model="nfet", d="xdut.nb", g="xdut.nb", s="0")
    assert mn1.path == "xdut.xref.xmn1"
    assert mn1.params == {"w": "2", "l": "4"}
    # inner net of the sink: the mirror device's drain and its cascode's source
    mc0, ms0 = sorted(find(devs, model="nfet", d="xdut.xsnk.c0"), key=lambda x: x.g)
    assert ms0.g == "xdut.nbs" and not ms0.flip
    assert mc0.d == "xdut.xsnk.c0" and mc0.flip
    (ms0,) = find(devs, model="nfet", d="xdut.xsnk.c0", g="xdut.nbs")
    assert ms0.s == "0"
    d = Device("xdut.x1.xm1", "sky130_fd_pr__nfet_01v8", "a", "b", "c", "d", {})
    assert d.op("vdsat") == "@m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]"


def test_flatten_errors():
    with pytest.raises(MeasureError, match="kb_missing"):
        flatten([str(CASES / "unknown_cell.spice")], "x1 vdd 0 out kb_top")
    with pytest.raises(MeasureError, match="unknown cell 'kb_nothere'"):
        flatten([str(CASES / "core_hand.spice")], "xdut vdd 0 pd o0 o1 kb_nothere")
    with pytest.raises(MeasureError, match="ports"):
        flatten([str(CASES / "core_hand.spice")], "xdut vdd 0 pd o0 kb_core")
    with pytest.raises(MeasureError, match="no such netlist"):
        flatten([str(CASES / "missing.spice")], TOP)
    with pytest.raises(MeasureError, match="no devices"):
        total_w([])


# ------------------------------------------------------------ bench post step

def test_post_main_prints_figures(tmp_path, monkeypatch, capsys):
    from kbias.measure import post_main
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_main("b", lambda run: {"x_pct": 1.25, "y_ua": 5.0e0}) == 0
    assert capsys.readouterr().out.splitlines() == ["x_pct = 1.25", "y_ua = 5"]


def test_post_main_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    from kbias.measure import post_main

    def broken(run):
        raise MeasureError(f"{run / 'x.txt'}: missing")

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post_main("b", lambda run: {"x": 1.0}) == 1
    assert capsys.readouterr().out.startswith("b: no figure: SIGNOFF_DIR is not set")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_main("b", broken) == 1
    assert "b: no figure:" in capsys.readouterr().out
    assert post_main("b", lambda run: {"x": float("nan")}) == 1
    assert post_main("b", lambda run: {}) == 1


def test_command_main_passes_every_variable_and_names_the_unset(monkeypatch, capsys):
    from kbias.measure import command_main
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    assert command_main("t", keys, lambda env: {"x": 1.0}) == 1
    assert capsys.readouterr().out.startswith("t: no figure: SIGNOFF_HEADER, SIGNOFF_TEMP are not set")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert command_main("t", keys, lambda env: {"vdd_v": float(env["SIGNOFF_VDD"]),
                                                "temp_c": float(env["SIGNOFF_TEMP"])}) == 0
    assert capsys.readouterr().out.splitlines() == ["vdd_v = 1.62", "temp_c = -20"]
    monkeypatch.setenv("SIGNOFF_VDD", "garbled")
    assert command_main("t", keys, lambda env: {"vdd_v": float(env["SIGNOFF_VDD"])}) == 1
    assert capsys.readouterr().out.startswith("t: no figure:")


# ------------------------------------------------------------ DC sweeps of the macro

def test_sweep_supply_known_answer_and_bad_tables():
    tab = np.column_stack([np.linspace(0, 1, 5), np.full(5, 1.62)])
    assert measure.sweep_supply(tab) == pytest.approx(1.62)
    moving = tab.copy()
    moving[3, 1] = 1.70
    with pytest.raises(MeasureError, match="moves"):
        measure.sweep_supply(moving)
    with pytest.raises(MeasureError, match="not a supply"):
        measure.sweep_supply(np.column_stack([tab[:, 0], np.full(5, 3.3)]))


def test_check_conducts():
    scale = np.linspace(0, 1, 4)
    ok = np.column_stack([scale, np.full(4, 4.9e-6)])
    measure.check_conducts(ok, scale, "t", 5e-6)                      # passes
    low = ok.copy()
    low[2, 1] = 2.4e-6                                               # below half of 5 uA at one point
    with pytest.raises(MeasureError, match="does not conduct"):
        measure.check_conducts(low, scale, "t", 5e-6)
    measure.check_conducts(low, scale, "t", 4e-6)                     # half of 4 uA is 2 uA: passes
    with pytest.raises(MeasureError, match="points"):
        measure.check_conducts(ok, scale + 0.1, "t", 5e-6)
    with pytest.raises(MeasureError, match="2 columns"):
        measure.check_conducts(ok[:, :1], scale, "t", 5e-6)


def test_bench_main_probe_and_arguments(tmp_path, monkeypatch, capsys):
    seen = []
    monkeypatch.chdir(tmp_path)
    assert measure.bench_main(["b.py", "probe", "/r"], "b", None, lambda r, c: seen.append((r, c))) == 0
    assert seen == [(Path("/r"), Path("cells.spice"))]

    def fails(r, c):
        raise MeasureError("no such net")
    assert measure.bench_main(["b.py", "probe", "/r"], "b", None, fails) == 1
    assert "b probe: no such net" in capsys.readouterr().err
    assert measure.bench_main(["b.py", "extra"], "b", None) == 2         # no probe step: wrong arguments
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.bench_main(["b.py"], "b", lambda run: {"x": 1.0}) == 1  # post step without a run folder


def test_net_capacitance_known_answer():
    caps = measure.net_capacitance(CASES / "core_pincap.spice", "kb_core", ["isnk0", "isnk1"])
    assert caps["isnk0"] == pytest.approx(3.5e-15)                  # 1 fF to isnk1 + 2.5 fF to vss
    assert caps["isnk1"] == pytest.approx(1.5e-15)                  # 1 fF to isnk0 + 0.5 fF to vkn
    other = measure.net_capacitance(CASES / "core_pincap.spice", "kb_sink_other", ["isnk0"])
    assert other["isnk0"] == pytest.approx(9e-15)                   # another subckt's own C only


def test_net_capacitance_fails_on_bad_input():
    with pytest.raises(MeasureError, match="no subckt"):
        measure.net_capacitance(CASES / "core_pincap.spice", "kb_missing", ["isnk0"])
    with pytest.raises(MeasureError, match="no net isnk7"):
        measure.net_capacitance(CASES / "core_pincap.spice", "kb_core", ["isnk0", "isnk7"])
    with pytest.raises(MeasureError, match="not a number"):
        measure.net_capacitance(CASES / "core_pincap_garbled.spice", "kb_core", ["isnk0"])
    with pytest.raises(MeasureError, match="no such netlist"):
        measure.net_capacitance(CASES / "absent.spice", "kb_core", ["isnk0"])


# ---------------------------------------------------------------- ngspice runs

def test_run_ngspice_passes_a_clean_deck(tmp_path):
    (tmp_path / "ok.sp").write_text("ok\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n")
    text = measure.run_ngspice(tmp_path, "ok.sp", "ok.log")
    assert "v(a) = 1.000000e+00" in text
    assert (tmp_path / "ok.log").is_file()


def test_run_ngspice_fails_on_errors_ngspice_exits_zero_after(tmp_path):
    (tmp_path / "bad.sp").write_text("bad\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="bad.sp"):
        measure.run_ngspice(tmp_path, "bad.sp")
    (tmp_path / "inc.sp").write_text("inc\n.include missing.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        measure.run_ngspice(tmp_path, "inc.sp")


def test_find_takes_fingers_either_way():
    # extracted fingers of one device list drain and source either way
    a = Device("xdut.x1", "sky130_fd_pr__nfet_01v8", "out", "g", "mid", "0")
    b = Device("xdut.x2", "sky130_fd_pr__nfet_01v8", "mid", "g", "out", "0")
    c = Device("xdut.x3", "sky130_fd_pr__nfet_01v8", "mid", "g", "0", "0")
    found = find([a, b, c], d="out", s="mid")
    assert [x.path for x in found] == ["xdut.x1", "xdut.x2"]
    assert [(x.d, x.s, x.flip) for x in found] == [("out", "mid", False), ("out", "mid", True)]
    (low,) = find([a, b, c], s="0")
    assert low.path == "xdut.x3" and (low.d, low.flip) == ("mid", False)
    assert [x.path for x in find([a, b, c], d="mid", s="0")] == ["xdut.x3"]
    assert b.drain_on("out").drain_on("mid") == b
    with pytest.raises(MeasureError, match="neither"):
        c.drain_on("out")
