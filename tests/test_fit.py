# ============================================================================
# test_fit.py  Model fit and model error
# ============================================================================
import json
import math

import numpy as np
import pytest

from kbias import fit
from kbias.measure import MeasureError

SINK = {"i0": 5.0e-6, "kline": 0.012, "kline2": -0.02, "gout": 0.003, "vknee": 0.06, "nknee": 3.0}
SOURCE = {"i0": 4.8e-6, "kline": 0.019, "kline2": 0.0, "gout": 0.0055, "vknee": 0.08, "nknee": 2.5}


def line(p, vdd):
    dv = vdd - fit.VNOM
    return 1 + p["kline"] * dv + p["kline2"] * dv * dv


def static_current(kind, p, v, vdd):
    if kind == "sink":
        k = fit.knee(v, p["vknee"], p["nknee"]) / fit.knee(fit.VREF, p["vknee"], p["nknee"])
        return p["i0"] * line(p, vdd) * (1 + p["gout"] * (v - fit.VREF)) * k
    k = fit.knee(vdd - v, p["vknee"], p["nknee"]) / fit.knee(vdd - fit.VREF, p["vknee"], p["nknee"])
    return p["i0"] * line(p, vdd) * (1 - p["gout"] * (v - fit.VREF)) * k


def ramp_table(sink=SINK, source=SOURCE, iq=30e-6, kq=0.04, scale=None, n=400, supplies=fit.SUPPLIES):
    """Appended ramps at the supplies, as the fixture writes them, from the model's own equations."""
    rows = []
    for vdd in supplies:
        t = np.linspace(40e-6, 1740e-6, n)
        vs = np.linspace(0.0, 1.5, n)
        vr = np.linspace(0.2, vdd, n)
        cols = [t, np.full(n, vdd), None, vs - vdd, vr - 0.7]
        src_sum = np.zeros(n)
        for k in range(fit.N_OUT):
            kind, p, v = ("sink", sink, vs) if k < fit.N_SINK else ("source", source, vr)
            i = static_current(kind, p, v, vdd) * (scale[k] if scale is not None else 1.0)
            if kind == "source":
                src_sum += i
            cols += [v, i]
        cols[2] = iq * (1 + kq * (vdd - fit.VNOM)) + src_sum
        rows.append(np.column_stack(cols))
    return np.vstack(rows)


# ---------------------------------------------------------------- static fit

def test_static_fit_known_answer():
    blocks = fit.split_supplies(ramp_table())
    for kind, want in (("sink", SINK), ("source", SOURCE)):
        got = fit.fit_static(blocks, kind)
        assert got["i0"] == pytest.approx(want["i0"], rel=1e-3)
        assert got["kline"] == pytest.approx(want["kline"], rel=0.02)
        assert got["kline2"] == pytest.approx(want["kline2"], abs=1e-4)
        assert got["gout"] == pytest.approx(want["gout"], rel=0.05)
        assert got["vknee"] == pytest.approx(want["vknee"], rel=0.05)
        assert got["nknee"] == pytest.approx(want["nknee"], abs=0.3)


def test_static_fit_sign_of_line_and_conductance():
    sink = dict(SINK, kline=-0.012, gout=-0.003)
    got = fit.fit_static(fit.split_supplies(ramp_table(sink=sink)), "sink")
    assert got["kline"] == pytest.approx(-0.012, rel=0.02)
    assert got["gout"] == pytest.approx(-0.003, rel=0.05)


def test_bank_mean():
    # one sink at 1.1 times the rest: the bank fit sits at 1 + 0.1 / 8
    scale = np.ones(fit.N_OUT)
    scale[3] = 1.1
    got = fit.fit_static(fit.split_supplies(ramp_table(scale=scale)), "sink")
    assert got["i0"] == pytest.approx(SINK["i0"] * (1 + 0.1 / 8), rel=1e-3)


def test_supply_fit_known_answer():
    ramp = ramp_table()
    got = fit.fit_supply(fit.split_supplies(ramp), None)
    assert got["iq"] == pytest.approx(30e-6, rel=1e-3)
    assert got["kq"] == pytest.approx(0.04, rel=0.02)


def test_ramps_need_three_supplies():
    with pytest.raises(MeasureError, match="supplies"):
        fit.split_supplies(ramp_table(supplies=(1.62, 1.98)))


def test_garbled_ramp_fails():
    with pytest.raises(MeasureError, match="shape"):
        fit.split_supplies(ramp_table()[:, :-1])


def test_dead_output_fails():
    scale = np.ones(fit.N_OUT)
    scale[9] = 0.1
    with pytest.raises(MeasureError, match="isrc1"):
        fit.fit_static(fit.split_supplies(ramp_table(scale=scale)), "source")


# ---------------------------------------------------------------- ripple

def test_sections_known_answer():
    f = np.geomspace(1e3, 1e8, 51)
    target = 0.3 * fit.highpass(f, 2e-7) - 0.1 * fit.highpass(f, 3e-9)
    got = fit.fit_sections(f, target, n=2)
    (a1, t1), (a2, t2) = got
    assert t1 == pytest.approx(2e-7, rel=0.05) and a1 == pytest.approx(0.3, rel=0.05)
    assert t2 == pytest.approx(3e-9, rel=0.1) and a2 == pytest.approx(-0.1, rel=0.1)


def ac_rows(f, v, i):
    cols = [f]
    for k in range(fit.N_OUT):
        cols += [v[:, k].real, v[:, k].imag, i[:, k].real, i[:, k].imag]
    return np.column_stack(cols)


def test_pin_admittance_known_answer_and_sign():
    f = np.geomspace(1e3, 1e8, 51)
    w = 2 * math.pi * f
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    y = 1e-9 + 1j * w * 20e-15
    i = np.empty_like(v)
    i[:, :fit.N_SINK] = y[:, None] * v[:, :fit.N_SINK]
    i[:, fit.N_SINK:] = -(1e-9 + 1j * w * 12e-15)[:, None] * v[:, fit.N_SINK:]
    g, c = fit.pin_admittance(*fit.ac_table(ac_rows(f, v, i)), "sink")
    assert c == pytest.approx(20e-15, rel=1e-3) and g == pytest.approx(1e-9, rel=1e-3)
    g, c = fit.pin_admittance(*fit.ac_table(ac_rows(f, v, i)), "source")
    assert c == pytest.approx(12e-15, rel=1e-3)


def test_pins_that_do_not_move_fail():
    f = np.geomspace(1e3, 1e8, 51)
    v = np.full((f.size, fit.N_OUT), 1e-6 + 0j)
    with pytest.raises(MeasureError, match="barely move"):
        fit.pin_admittance(*fit.ac_table(ac_rows(f, v, v)), "sink")


def test_ac_table_garbled():
    with pytest.raises(MeasureError):
        fit.ac_table(np.zeros((20, 7)))


# ---------------------------------------------------------------- error

def test_dc_error_both_orders():
    t = ramp_table()
    high = np.ones(fit.N_OUT)
    high[2] = 1.02
    low = np.ones(fit.N_OUT)
    low[10] = 0.97
    assert fit.dc_error_pct(t, ramp_table(scale=high)).max() == pytest.approx(2.0, rel=1e-3)
    assert fit.dc_error_pct(t, ramp_table(scale=low)).max() == pytest.approx(3.0, rel=1e-3)
    assert fit.dc_error_pct(ramp_table(scale=low), t)[:, 10].max() == pytest.approx(3.0 / 0.97, rel=1e-3)
    assert fit.dc_error_pct(t, t).max() == 0.0


def test_ac_error_complex_difference():
    f = np.geomspace(1e3, 1e8, 21)
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    it = np.full((f.size, fit.N_OUT), 50e-9 + 0j)
    im = it.copy()
    im[5, 4] = 50e-9j
    idc = np.full(fit.N_OUT, 5e-6)
    err = fit.ac_error_pct(ac_rows(f, v, it), ac_rows(f, v, im), idc)
    assert err[5, 4] == pytest.approx(math.sqrt(2) * 1.0, rel=1e-6)
    assert np.count_nonzero(err) == 1


def test_ac_error_needs_conduction():
    f = np.geomspace(1e3, 1e8, 21)
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    with pytest.raises(MeasureError):
        fit.ac_error_pct(ac_rows(f, v, v), ac_rows(f, v, v), np.zeros(fit.N_OUT))


# ---------------------------------------------------------------- power-down and files

def test_pd_leakage_signs():
    row = np.array([60e-6, 3e-10] + [-2e-12] * fit.N_SINK + [5e-12] * fit.N_SRC)
    snk, src, ipd = fit.pd_leakage(np.vstack([row * 0, row]))
    assert snk == pytest.approx(2e-12) and src == pytest.approx(5e-12) and ipd == pytest.approx(3e-10)


def full_params():
    kind = {p: 1.0 for p in fit.KIND_PARAMS}
    return {"sink": dict(kind), "source": dict(kind), "supply": {p: 1.0 for p in fit.SUPPLY_PARAMS}}


def test_model_cards():
    text = fit.model_cards(full_params(), "a test")
    assert ".model kb_sink_fit kb_sink_model i0=1 " in text
    assert ".model kb_supply_fit kb_supply_model iq=1 kq=1 ipd=1" in text
    assert text.splitlines()[0].startswith("* fitted by kbias.fit from a test")


def test_model_cards_refuse_missing_or_nan():
    p = full_params()
    del p["source"]["tau2"]
    with pytest.raises(MeasureError, match="tau2"):
        fit.model_cards(p, "x")
    p = full_params()
    p["sink"]["i0"] = math.nan
    with pytest.raises(MeasureError, match="i0"):
        fit.model_cards(p, "x")


def test_read_params(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(full_params()))
    assert fit.read_params(path)["supply"]["ipd"] == 1.0
    path.write_text("{not json")
    with pytest.raises(MeasureError, match="not JSON"):
        fit.read_params(path)
    with pytest.raises(MeasureError, match="no such file"):
        fit.read_params(tmp_path / "missing.json")


def test_read_fixture_missing(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_fixture(tmp_path)
