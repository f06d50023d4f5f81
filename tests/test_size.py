# ============================================================================
# test_size.py  Known answers of kbias.size
# ============================================================================
"""Tests of kbias.size: the margin and Vout,min arithmetic (Bruschi eq. 1.13-1.16) with known answers,
the worst-corner and design choices in both orders, bad simulator output, and the DR-2 check against
a short ngspice run of the macro at tt."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from kbias import size
from kbias.measure import MeasureError
from kbias.size import BankFacts, Design, Geoms, Units

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------ eq. 1.16 and the bounds

def test_vds_mb_known_answer():
    f = BankFacts(vgs_k=0.80, vgs_d0=0.62, m=1.2, vdsat_mb=0.06, vdsat_md=0.08)
    assert size.vds_mb(f) == pytest.approx(0.15, abs=1e-12)          # 0.18 V / 1.2
    assert size.vds_mb(f, m=1.5) == pytest.approx(0.12, abs=1e-12)   # the design m overrides
    with pytest.raises(MeasureError, match="below 1"):
        size.vds_mb(f, m=0.9)


A = BankFacts(vgs_k=0.80, vgs_d0=0.62, m=1.2, vdsat_mb=0.06, vdsat_md=0.08, vgs_mb=0.60)
B = BankFacts(vgs_k=0.75, vgs_d0=0.65, m=1.1, vdsat_mb=0.05, vdsat_md=0.07, vgs_mb=0.55)


def test_judge_known_answer():
    j = size.judge({"a": A, "b": B}, m_design=1.2)
    # a: VDS 0.15, margin 0.15 - 0.06 = 90 mV, Vout 0.15 + 0.08 = 230 mV, MC 0.60 - 0.15 - 0.08 = 370 mV
    assert j["rows"]["a"]["margin"] == pytest.approx(0.090, abs=1e-12)
    assert j["rows"]["a"]["vout"] == pytest.approx(0.230, abs=1e-12)
    assert j["rows"]["a"]["mc_margin"] == pytest.approx(0.370, abs=1e-12)
    # b with the design m 1.2 (not its own 1.1): VDS 0.1/1.2 = 83.3 mV, margin 33.3 mV, Vout 153.3 mV
    assert j["rows"]["b"]["vds"] == pytest.approx(0.1 / 1.2, abs=1e-12)
    assert j["worst_margin"] == pytest.approx(0.1 / 1.2 - 0.05, abs=1e-12)
    assert j["worst_vout"] == pytest.approx(0.230, abs=1e-12)
    assert not j["ok"]                                   # 33 mV < 50 mV
    assert j["slack"] == pytest.approx(0.1 / 1.2 - 0.05 - 0.050, abs=1e-12)


def test_judge_worst_corners_in_both_orders():
    for facts in ({"a": A, "b": B}, {"b": B, "a": A}):
        j = size.judge(facts, m_design=1.2)
        assert j["margin_corner"] == "b"     # least margin
        assert j["vout_corner"] == "a"       # most Vout,min
    with pytest.raises(MeasureError):
        size.judge({}, 1.2)


def test_judge_bounds_pass_and_fail():
    ok = BankFacts(vgs_k=0.80, vgs_d0=0.62, m=1.2, vdsat_mb=0.09, vdsat_md=0.10, vgs_mb=0.6)
    j = size.judge({"x": ok}, 1.2)           # margin 60 mV, Vout 250 mV
    assert j["ok"] and j["slack"] == pytest.approx(0.010, abs=1e-12)
    hot = BankFacts(vgs_k=0.80, vgs_d0=0.50, m=1.2, vdsat_mb=0.09, vdsat_md=0.11, vgs_mb=0.6)
    j = size.judge({"x": ok, "y": hot}, 1.2)  # y: VDS 0.25, Vout 0.36 V > 0.35 V
    assert not j["ok"] and j["vout_corner"] == "y"
    bad_mc = BankFacts(vgs_k=0.80, vgs_d0=0.62, m=1.2, vdsat_mb=0.09, vdsat_md=0.10, vgs_mb=0.24)
    assert not size.judge({"x": bad_mc}, 1.2)["ok"]    # MC: 0.24 - 0.15 - 0.10 < 0


def test_design_m_is_the_largest_in_both_orders():
    lo = BankFacts(0.8, 0.62, 1.21, 0.06, 0.08)
    hi = BankFacts(0.8, 0.62, 1.23, 0.06, 0.08)
    assert size.design_m({"a": lo, "b": hi}) == 1.23
    assert size.design_m({"b": hi, "a": lo}) == 1.23


def _facts(margin, vout):
    """One corner whose margin and Vout,min come out as given (m 1.0, VDS 0.15 V)."""
    return {"c": BankFacts(vgs_k=0.77, vgs_d0=0.62, m=1.0, vdsat_mb=0.15 - margin,
                           vdsat_md=vout - 0.15, vgs_mb=0.7)}


def test_choose_least_drain_width_with_aim_in_both_orders():
    narrow_thin = Design(1, 1, 1, 7, 36, 2)     # drain 7 um, but margin 55 mV: 5 mV slack < aim
    narrow_ok = Design(1, 1, 1, 9, 36, 2)       # drain 9 um, 15 mV slack
    wide_better = Design(1, 1, 1, 12, 36, 2)    # drain 12 um, 40 mV slack
    cands = {narrow_thin: _facts(0.055, 0.20), narrow_ok: _facts(0.065, 0.25),
             wide_better: _facts(0.090, 0.30)}
    for order in (list(cands), list(cands)[::-1]):
        d, m, j = size.choose({k: cands[k] for k in order})
        assert d == narrow_ok
        assert j["worst_margin"] == pytest.approx(0.065)


def test_choose_mirror_area_breaks_a_tie_in_both_orders():
    small = Design(1, 1, 1, 9, 20, 4)   # 80 um2
    big = Design(1, 1, 1, 9, 40, 4)     # 160 um2
    cands = {small: _facts(0.065, 0.25), big: _facts(0.070, 0.25)}
    for order in (list(cands), list(cands)[::-1]):
        assert size.choose({k: cands[k] for k in order})[0] == small


def test_choose_fails_when_nothing_passes():
    with pytest.raises(MeasureError, match="no design meets"):
        size.choose({Design(1, 1, 1, 9, 36, 2): _facts(0.040, 0.25)})
    with pytest.raises(MeasureError, match="no candidate"):
        size.choose({})


# ------------------------------------------------------------ unit tables

def _units(kvgs=0.80, dvgs=0.62, gm=1.0, gmbs=0.2):
    i = np.linspace(0.1e-6, 10e-6, 100)
    vsb = np.linspace(0.0, 0.25, 6)
    const = lambda x: np.full((i.size, vsb.size), x)  # noqa: E731
    v = {"nf_1x1_kvgs": const(kvgs), "nf_1x1_dvgs": const(dvgs), "nf_1x1_gm": const(gm),
         "nf_1x1_gmbs": const(gmbs), "nf_1x1_vdsat": const(0.07), "nf_1x1_vth": const(0.6),
         "nm_36x2_vgs": const(0.65), "nm_36x2_vdsat": const(0.06), "nm_36x2_vth": const(0.55)}
    return Units(i, vsb, v)


def test_facts_for_known_answer():
    f = size.facts_for(_units(), 5e-6, "n", Design(1, 1, 1, 9, 36, 2))
    assert f.m == pytest.approx(1.2)
    assert size.vds_mb(f) == pytest.approx(0.15)      # (0.80 - 0.62) / 1.2
    assert f.vdsat_mb == 0.06 and f.vdsat_md == 0.07 and f.vgs_mb == 0.65


def test_facts_for_out_of_range_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        size.facts_for(_units(), 50e-6, "n", Design(1, 1, 1, 1, 36, 2))     # 50 uA in one finger
    with pytest.raises(MeasureError, match="VSB sweep"):
        size.facts_for(_units(kvgs=1.2), 5e-6, "n", Design(1, 1, 1, 9, 36, 2))  # VDS(MB) 0.48 V
    with pytest.raises(MeasureError, match="no unit column"):
        size.facts_for(_units(), 5e-6, "p", Design(1, 1, 1, 9, 36, 2))


def test_read_units_missing_garbled_short(tmp_path):
    g = Geoms(nf=((1.0, 1.0),), pf=(), nm=((36.0, 2.0),), pm=())
    with pytest.raises(MeasureError, match="no such file"):
        size.read_units(tmp_path / "units_mid.txt", g)
    shutil.copy(CASES / "table_text.txt", tmp_path / "garbled.txt")
    with pytest.raises(MeasureError):
        size.read_units(tmp_path / "garbled.txt", g)
    ncols = 1 + len(size.unit_vectors(g))
    np.savetxt(tmp_path / "short.txt", np.ones((10, ncols)))          # a sweep cut short
    with pytest.raises(MeasureError, match="rows"):
        size.read_units(tmp_path / "short.txt", g)
    np.savetxt(tmp_path / "narrow.txt", np.ones((10, ncols - 1)))     # a column missing
    with pytest.raises(MeasureError, match="columns"):
        size.read_units(tmp_path / "narrow.txt", g)


def test_read_units_round_trip(tmp_path):
    g = Geoms(nf=((1.0, 1.0),), pf=(), nm=((36.0, 2.0),), pm=())
    a, b, s = size.SWEEP_I
    i = np.linspace(a, b, int(round((b - a) / s)) + 1)
    va, vb, vs = size.SWEEP_VSB
    vsb = np.linspace(va, vb, int(round((vb - va) / vs)) + 1)
    cols = list(size.unit_vectors(g))
    rows = [[x] + [x * 1e5 + y + k for k in range(len(cols))] for y in vsb for x in i]
    np.savetxt(tmp_path / "u.txt", np.array(rows))
    u = size.read_units(tmp_path / "u.txt", g)
    k = cols.index("nf_1x1_gm")
    assert u.at("nf_1x1_gm", 5e-6, 0.10) == pytest.approx(0.5 + 0.10 + k, abs=1e-9)


def test_drawn_design_is_read_from_ip():
    d = size.drawn()
    assert d["n"].fl > 0 and d["n"].n >= 2 * d["n"].k
    assert d["p"].bw * d["p"].bl >= 210 and d["n"].bw * d["n"].bl >= 70


# ------------------------------------------------------------ DR-2: prediction against the macro

# Tolerance 8 mV. Eq. 1.16 takes the body effect as linear with the slope m at the operating VSB, while
# the threshold's rise from VSB = 0 is concave (its chord is steeper), and the cascode's VDS falls by
# VDS(MB) from VSB = 0 to its operating point (DIBL, strongest in the L 0.5 source cascode): both make
# the prediction high, on the schematic by 2 mV (sinks) and 5 mV (sources) at tt and at most 7 mV at any
# corner where the macro conducts (docs/sizing.md). A Vk diode in another model bin than its cascodes
# (DR-2's failure) moves VDS(MB) by tens of mV, a slip of the finger ratio or of m by a factor of 2 by
# 50 mV or more.
DR2_TOL = 0.008


def test_dr2_predicted_vds_mb_matches_the_macro(tmp_path):
    d = size.drawn()
    g = Geoms(nf=((d["n"].fw, d["n"].fl),), pf=((d["p"].fw, d["p"].fl),),
              nm=((d["n"].bw, d["n"].bl),), pm=((d["p"].bw, d["p"].bl),))
    res = size.simulate(["tt"], tmp_path, g)
    assert res["tt"]["macro"]["iref"] > 4e-6          # the macro conducts
    h = size.headroom(res["tt"]["macro"])             # the reference's devices read from the op
    assert all(0.03 < m < vds < 0.5 for vds, m in h.values()), h
    for kind in ("n", "p"):
        pred, sim = size.prediction(res, kind, d[kind])["tt"]
        assert 0.08 < sim < 0.25
        assert abs(pred - sim) <= DR2_TOL, f"{kind}: predicted {pred * 1e3:.1f} mV, macro {sim * 1e3:.1f} mV"


# ------------------------------------------------------------ the reference's headroom

def _ref_values(mn1=(0.20, 0.12), mn2=(0.15, 0.09), mp1=(-0.21, -0.11)):
    v = {}
    for dev, (vds, vdsat) in (("mn1", mn1), ("mn2", mn2), ("mp1", mp1)):
        v[f"{dev}_vds"], v[f"{dev}_vdsat"] = vds, vdsat
    return v


def test_headroom_known_answer_pmos_signs():
    h = size.headroom(_ref_values())
    assert h["MN1"] == pytest.approx((0.20, 0.08))
    assert h["MN2"] == pytest.approx((0.15, 0.06))
    assert h["MP1"] == pytest.approx((0.21, 0.10))     # PMOS: magnitudes, not -0.21 - -0.11


def test_least_headroom_in_both_orders():
    a = size.headroom(_ref_values(mn2=(0.15, 0.10)))      # MN2 50 mV
    b = size.headroom(_ref_values(mp1=(-0.20, -0.16)))    # MP1 40 mV
    assert size.least_headroom({"x": a, "y": b})[:2] == ("MP1", "y")
    assert size.least_headroom({"y": b, "x": a})[:2] == ("MP1", "y")
    assert size.least_headroom({"x": a, "y": b})[2] == pytest.approx(0.04)


def test_headroom_missing_or_garbled_fails():
    v = _ref_values()
    del v["mn2_vdsat"]
    with pytest.raises(MeasureError):
        size.headroom(v)
    v = _ref_values()
    v["mp1_vds"] = float("nan")
    with pytest.raises(MeasureError):
        size.headroom(v)
    with pytest.raises(MeasureError):
        size.least_headroom({})


def test_crossing_corners_leave_out_the_locked_ones():
    names = [c["name"] for c in size.crossing_corners()]
    assert "ss_cold_res_low" in names
    assert not set(names) & {c["name"] for c in size.corners()}
