# ============================================================================
# test_ramps.py  Known answers of the ramps bench's figures
# ============================================================================
"""Tests of benches/ramps.py (the slow-ramp and brown-out crossing) with known answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("bench_ramps", ROOT / "benches" / "ramps.py")
ramps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ramps)

T = np.linspace(0, ramps.T_END, 120001)   # 10 ns steps


def _out(tau_slow, tau_again, level=5e-6):
    """An output that settles exponentially after each ramp end, dead during the brown-out."""
    i = np.zeros_like(T)
    a = (T >= ramps.T_RAMP_END) & (T < ramps.T_BROWN)
    i[a] = level * (1 - np.exp(-(T[a] - ramps.T_RAMP_END) / tau_slow))
    b = T >= ramps.T_RERAMP_END
    i[b] = level * (1 - np.exp(-(T[b] - ramps.T_RERAMP_END) / tau_again))
    return i


def _run(taus, level=5e-6, op_level=5e-6):
    outs = {n: _out(*taus[k % len(taus)], level=level) for k, n in enumerate(ramps.OUTPUTS)}
    op = {n: op_level for n in ramps.OUTPUTS}
    return ramps.figures(op, T, outs)


def test_known_settling_times():
    # 2% band of a first-order rise: t = tau ln(50) = 3.912 tau
    f = _run([(1e-6, 2e-6)])
    assert f["slow_ramp_us"] == pytest.approx(3.912, rel=2e-3)
    assert f["reramp_us"] == pytest.approx(7.824, rel=2e-3)


@pytest.mark.parametrize("taus", [[(1e-6, 1e-6), (3e-6, 1e-6)], [(3e-6, 1e-6), (1e-6, 1e-6)]])
def test_slowest_output_in_both_orders(taus):
    assert _run(taus)["slow_ramp_us"] == pytest.approx(3 * 3.912, rel=2e-3)


def test_dead_after_brown_out_gives_no_figure():
    outs = {n: _out(1e-6, 1e-6) for n in ramps.OUTPUTS}
    outs["i(vmr2)"][T >= ramps.T_RERAMP_END] = 1e-9   # never comes back
    with pytest.raises(MeasureError, match="re-ramp"):
        ramps.figures({n: 5e-6 for n in ramps.OUTPUTS}, T, outs)


def test_final_off_the_operating_point_gives_no_figure():
    with pytest.raises(MeasureError, match="operating point"):
        _run([(1e-6, 1e-6)], level=4.5e-6, op_level=5e-6)


def test_dead_operating_point_gives_no_figure():
    with pytest.raises(MeasureError, match="does not conduct"):
        _run([(1e-6, 1e-6)], level=1e-9, op_level=1e-9)


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(MeasureError):
        ramps.post(tmp_path)
    (tmp_path / "ramps.op.txt").write_text("i(vms0) = 5e-6\n")
    (tmp_path / "ramps.tran.txt").write_text("0 1\n")
    with pytest.raises(MeasureError):
        ramps.post(tmp_path)
