# ============================================================================
# test_comply.py  Known answers of the comply bench's figures
# ============================================================================
"""Known-answer tests of the comply bench's post script (benches/comply.py) on synthetic sweep tables."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("comply_post", ROOT / "benches" / "comply.py")
comply = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(comply)

I0 = 5e-6


def sink_i(v, slope):
    """A sink with relative slope `slope` per volt about 0.9 V, falling to zero below a 0.35 V knee:
    the knee sits just outside the 0.4 V edge, so an edge taken at 0.3 V would read far more."""
    i = I0 * (1 + slope * (v - 0.9))
    return np.where(v >= 0.35, i, i * np.clip((v - 0.05) / 0.30, 0, 1))


def src_i(v, slope, vdd):
    """A source with slope `slope` per volt, collapsing above VDD - 0.35 V (just past its VDD - 0.4 V edge)."""
    i = I0 * (1 + slope * (v - 0.9))
    knee = vdd - 0.35
    return np.where(v <= knee, i, i * np.clip(1 - (v - knee) / 0.2, 0, 1))


def write_run(path: Path, snk_slopes, src_slopes, vdd=1.8, iref=5e-6, snk_v=None, src_v=None, src_fn=None):
    path.mkdir(parents=True, exist_ok=True)
    rail = np.arange(0.6, 3.4001, 0.01)
    vs = rail - 1.15 if snk_v is None else snk_v
    cols = [rail, np.full(rail.size, vdd)]
    for s in snk_slopes:
        cols += [vs, sink_i(vs, s)]
    np.savetxt(path / "comply_snk.txt", np.column_stack(cols))
    np.savetxt(path / "comply_ref_snk.txt", np.column_stack([rail, np.full(rail.size, iref)]))
    railr = np.arange(-1.4, 1.3001, 0.01)
    vr = railr + 0.65 if src_v is None else src_v
    cols = [railr, np.full(railr.size, vdd)]
    for s in src_slopes:
        i = src_fn(vr, vdd) if src_fn else src_i(vr, s, vdd)
        cols += [vr, -i]  # the sign of a 0 V source's reading does not matter
    np.savetxt(path / "comply_src.txt", np.column_stack(cols))
    np.savetxt(path / "comply_ref_src.txt", np.column_stack([railr, np.full(railr.size, iref)]))
    return path


SNK = [0.01, 0.02, 0.005, 0.01, 0.01, 0.01, 0.01, 0.01]    # %/100 per volt
SRC = [0.01, 0.01, -0.03, 0.01]


def test_known_answer(tmp_path):
    f = comply.figures(write_run(tmp_path, SNK, SRC))
    # sinks: worst slope 2 %/V, 0.5 V from 0.9 V at both edges: 1.0 %
    assert f["sink_pct"] == pytest.approx(1.0, rel=1e-6)
    assert f["isnk2_pct"] == pytest.approx(0.25, rel=1e-6)
    # sources: slope -3 %/V; edges 0 V (0.9 V away: 2.7 %) and VDD - 0.4 = 1.4 V (0.5 V away: 1.5 %)
    assert f["src_pct"] == pytest.approx(2.7, rel=1e-6)
    assert f["isrc0_pct"] == pytest.approx(0.9, rel=1e-6)


def test_source_upper_edge_follows_vdd(tmp_path):
    # a source flat below 0.9 V that rises 3 %/V above it: only the upper edge VDD - 0.4 V counts;
    # 1.22 V at 1.62 V (0.32 V above 0.9 V: 0.96 %), 1.58 V at 1.98 V (0.68 V: 2.04 %)
    def rise(v, vdd):
        return src_i(np.maximum(v, 0.9), 0.03, vdd)
    lo = comply.figures(write_run(tmp_path / "a", SNK, [0.0] * 4, vdd=1.62, src_fn=rise))
    hi = comply.figures(write_run(tmp_path / "b", SNK, [0.0] * 4, vdd=1.98, src_fn=rise))
    assert lo["src_pct"] == pytest.approx(0.96, rel=1e-6)
    assert hi["src_pct"] == pytest.approx(2.04, rel=1e-6)


def test_worst_in_both_orders(tmp_path):
    a = comply.figures(write_run(tmp_path / "a", [0.03] + [0.01] * 7, [0.04, 0.01, 0.01, 0.01]))
    b = comply.figures(write_run(tmp_path / "b", [0.01] * 7 + [0.03], [0.01, 0.01, 0.01, 0.04]))
    assert a["sink_pct"] == pytest.approx(1.5, rel=1e-6)
    assert b["sink_pct"] == pytest.approx(1.5, rel=1e-6)
    assert a["src_pct"] == pytest.approx(3.6, rel=1e-6)
    assert b["src_pct"] == pytest.approx(3.6, rel=1e-6)


def test_sweep_that_does_not_bracket_fails(tmp_path):
    rail = np.arange(0.6, 3.4001, 0.01)
    with pytest.raises(MeasureError, match="bracket"):    # sink pins start at 0.45 V, above 0.4 V
        comply.figures(write_run(tmp_path / "a", SNK, SRC, snk_v=0.45 + (rail - 0.6) * 0.5))
    railr = np.arange(-1.4, 1.3001, 0.01)
    with pytest.raises(MeasureError, match="bracket"):    # source pins stop at 1.3 V, below 1.4 V
        comply.figures(write_run(tmp_path / "b", SNK, SRC, src_v=np.linspace(-0.5, 1.3, railr.size)))


def test_macro_that_does_not_conduct_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not conduct"):
        comply.figures(write_run(tmp_path, SNK, SRC, iref=2.0e-6))


def test_missing_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    run = write_run(tmp_path / "run", SNK, SRC)
    (run / "comply_ref_src.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        comply.figures(run)
    run = write_run(tmp_path / "run2", SNK, SRC)
    shutil.copy(CASES / "table_text.txt", run / "comply_snk.txt")
    with pytest.raises(MeasureError):
        comply.figures(run)
    run = write_run(tmp_path / "run3", SNK, SRC)
    shutil.copy(CASES / "empty.txt", run / "comply_src.txt")
    with pytest.raises(MeasureError, match="empty"):
        comply.figures(run)
    # main() turns any of these into 'no figure' and exit 1
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert comply.main() == 1
    assert "comply: no figure" in capsys.readouterr().out


def test_supply_must_hold_still(tmp_path):
    run = write_run(tmp_path, SNK, SRC)
    tab = np.loadtxt(run / "comply_src.txt")
    tab[5, 1] = 1.7
    np.savetxt(run / "comply_src.txt", tab)
    with pytest.raises(MeasureError, match="moves"):
        comply.figures(run)
