# ============================================================================
# test_model.py  Model bench: trim step and figures
# ============================================================================
import numpy as np
import pytest
from benchmod import load
from test_fit import ac_rows, ramp_table

from kbias import fit
from kbias.measure import MeasureError

model = load("model")


def test_rail_at_known_answer_with_stuck_ends():
    # pin = 0.5 rail + 0.8, stuck at the ramp's ends; 0.9 V at rail 0.2
    rail = np.linspace(-2.0, 2.0, 401)
    pin = np.clip(0.5 * rail + 0.8, 0.05, 1.6)
    assert model.rail_at(rail, pin) == pytest.approx(0.2, abs=1e-9)


def test_rail_at_pin_short_of_the_edge_fails():
    rail = np.linspace(-1.0, 1.0, 401)
    with pytest.raises(MeasureError):
        model.rail_at(rail, 0.25 * rail + 0.3)


def test_rail_at_falling_pin():
    rail = np.linspace(-1.0, 1.0, 401)
    pin = 0.9 - 0.25 * rail
    assert model.rail_at(rail, pin) == pytest.approx(0.0, abs=1e-9)


def test_trim_writes_hold_at_the_corner_supply(tmp_path):
    ramp = ramp_table()
    # rails: sink pins at 0.9 V where rail_snk = 0.9 - vdd, source pins where rail_src = 0.2
    np.savetxt(tmp_path / "model_ramp.txt", ramp)
    model.trim(tmp_path, 1.62)
    hold = (tmp_path / "model_hold.ngs").read_text()
    assert "alter @vsup[pwl] = [ 0 0 1e-05 1.62 ]" in hold
    trim = (tmp_path / "model_trim.ngs").read_text().splitlines()
    vrs = float(next(ln for ln in trim if ln.startswith("alter vrs dc")).split("=")[1])
    vrr = float(next(ln for ln in trim if ln.startswith("alter vrr dc")).split("=")[1])
    assert vrs == pytest.approx(0.9 - 1.62, abs=1e-3)
    assert vrr == pytest.approx(0.2, abs=1e-3)


def test_trim_without_the_corner_supply_fails(tmp_path):
    np.savetxt(tmp_path / "model_ramp.txt", ramp_table())
    with pytest.raises(MeasureError, match="corner's supply"):
        model.trim(tmp_path, 1.70)


def tables(scale=None, ripple=1.0):
    """Fixture tables of a fake run: ramps from the model's equations, AC rows, an operating point."""
    ramp = ramp_table(scale=scale)
    f = np.geomspace(1e3, 1e8, 51)
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    i = np.full((f.size, fit.N_OUT), ripple * 50e-9 + 10e-9j)
    op = np.concatenate(([0.0, 1.8, 50e-6], np.ravel([[0.9, 5e-6]] * fit.N_OUT)))[None, :]
    return {"ramp": ramp, "op": op, "ac_supply": ac_rows(f, v, i), "ac_pin": ac_rows(f, v, i),
            "pd": np.zeros((2, 2 + fit.N_OUT))}


def params():
    kind = {p: 1.0 for p in fit.KIND_PARAMS}
    return {"sink": dict(kind), "source": dict(kind), "supply": {p: 1.0 for p in fit.SUPPLY_PARAMS}}


def test_figures_known_answer():
    t = tables()
    scale = np.ones(fit.N_OUT)
    scale[9] = 1.02
    out = model.figures(t, tables(scale=scale), params())
    assert out["err_dc_pct"] == pytest.approx(2.0, rel=1e-3)
    assert out["err_pct"] == pytest.approx(2.0, rel=1e-3)
    assert out["err_ac_pct"] == 0.0
    assert out["snk_i0_ua"] == pytest.approx(1e6)


def test_figures_ac_part_and_worst_of_both():
    # model ripple current 60 nA against 50 nA: 10 nA of 5 uA is 0.2 %
    out = model.figures(tables(), tables(ripple=1.2), params())
    assert out["err_ac_pct"] == pytest.approx(0.2, rel=1e-6)
    assert out["err_pct"] == pytest.approx(0.2, rel=1e-6)
    scale = np.ones(fit.N_OUT)
    scale[0] = 0.999
    out = model.figures(tables(), tables(scale=scale, ripple=1.2), params())
    assert out["err_pct"] == pytest.approx(0.2, rel=1e-6)
    assert out["err_dc_pct"] == pytest.approx(0.1, rel=1e-3)


def test_stepping_notes(tmp_path):
    (tmp_path / "a.log").write_text("Note: Starting dynamic gmin stepping\nx\n")
    (tmp_path / "b.log").write_text("Warning: source stepping failed\n")
    assert model.stepping_notes(tmp_path) == 2


def test_usage():
    assert model.main(["model.py", "extra"]) == 2


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model.py"]) == 1
