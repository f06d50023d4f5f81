# ============================================================================
# test_main.py  Known answers of the main bench's figures
# ============================================================================
"""Tests of benches/main.py on synthetic run folders with known answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("bench_main", ROOT / "benches" / "main.py")
main = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(main)

N = main.N_SINK + main.N_SRC


def _write(path, cols):
    path.write_text("\n".join(" ".join(f"{v:.9g}" for v in row) for row in np.column_stack(cols)) + "\n")


def make_run(tmp_path, i09, iref=5e-6, slope=1e-8, iq=30e-6, tran_scale=None):
    """A run folder whose output k carries i09[k] at 0.9 V with dI/dV = slope; the reference iref."""
    i09 = np.asarray(i09, dtype=float)
    v = np.linspace(0.2, 1.6, 71)
    snk = [v] + [c for k in range(main.N_SINK) for c in (v, -(i09[k] + slope * (v - 0.9)))]
    src = [v] + [c for k in range(main.N_SRC) for c in (v, i09[main.N_SINK + k] + slope * (v - 0.9))]
    _write(tmp_path / "main_snk.txt", snk)
    _write(tmp_path / "main_src.txt", src)
    for name in ("main_ref_snk.txt", "main_ref_src.txt"):
        _write(tmp_path / name, [v, np.full_like(v, iref)])
    t = np.linspace(0, 40e-6, 5)
    scale = np.ones(N) if tran_scale is None else np.asarray(tran_scale)
    cols = [t, np.full_like(t, -(iq + i09[main.N_SINK:].sum()))]
    for k in range(N):
        cols += [np.full_like(t, 0.9), np.full_like(t, i09[k] * scale[k])]
    _write(tmp_path / "main_tran.txt", cols)
    return tmp_path


def test_known_answer(tmp_path):
    i = np.full(N, 5e-6)
    i[3] = 5.2e-6          # +4 % on a sink
    i[10] = 4.9e-6         # -2 % on a source
    f = main.figures(make_run(tmp_path, i, iref=5e-6))
    assert f["isnk3_ua"] == pytest.approx(5.2, rel=1e-6)
    assert f["isrc2_ua"] == pytest.approx(4.9, rel=1e-6)
    assert f["dev_pct"] == pytest.approx(4.0, rel=1e-6)
    assert f["ratio_dev_pct"] == pytest.approx(4.0, rel=1e-6)
    assert f["iq_ua"] == pytest.approx(30.0, rel=1e-6)
    assert f["iref_ua"] == pytest.approx(5.0, rel=1e-6)


def test_ratio_uses_reference_branch(tmp_path):
    # every output 2 % above 5 uA, the reference too: ratio exact, deviation 2 %
    f = main.figures(make_run(tmp_path, np.full(N, 5.1e-6), iref=5.1e-6))
    assert f["dev_pct"] == pytest.approx(2.0, rel=1e-6)
    assert f["ratio_dev_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first,last", [(4.8e-6, 5.3e-6), (5.3e-6, 4.8e-6)])
def test_worst_in_both_orders(tmp_path, first, last):
    i = np.full(N, 5e-6)
    i[0], i[-1] = first, last
    f = main.figures(make_run(tmp_path, i))
    assert f["dev_pct"] == pytest.approx(6.0, rel=1e-6)


def test_dead_macro_gives_no_figure(tmp_path):
    scale = np.ones(N)
    scale[5] = 0.05        # output 5 near leakage after power-up
    with pytest.raises(MeasureError, match="did not start"):
        main.figures(make_run(tmp_path, np.full(N, 5e-6), tran_scale=scale))


def test_transient_off_its_dc_curve_gives_no_figure(tmp_path):
    scale = np.ones(N)
    scale[9] = 0.9         # 10 % below the ramp's curve at the same pin voltage
    with pytest.raises(MeasureError, match="ramp.s curve"):
        main.figures(make_run(tmp_path, np.full(N, 5e-6), tran_scale=scale))


def test_missing_and_garbled_inputs(tmp_path):
    run = make_run(tmp_path, np.full(N, 5e-6))
    (run / "main_ref_src.txt").unlink()
    with pytest.raises(MeasureError):
        main.figures(run)
    run = make_run(tmp_path, np.full(N, 5e-6))
    (run / "main_snk.txt").write_text("0.2 0.2 -5e-6\n")   # wrong column count
    with pytest.raises(MeasureError):
        main.figures(run)
    run = make_run(tmp_path, np.full(N, 5e-6))
    text = (run / "main_tran.txt").read_text().replace("0.9 ", "x.9 ", 1)
    (run / "main_tran.txt").write_text(text)
    with pytest.raises(MeasureError):
        main.figures(run)


def test_sweep_not_through_edge_fails(tmp_path):
    run = make_run(tmp_path, np.full(N, 5e-6))
    v = np.linspace(1.0, 1.6, 31)   # never reaches 0.9 V
    _write(run / "main_src.txt", [v] + [c for _ in range(main.N_SRC) for c in (v, np.full_like(v, 5e-6))])
    _write(run / "main_ref_src.txt", [v, np.full_like(v, 5e-6)])
    with pytest.raises(MeasureError, match="bracket"):
        main.figures(run)
