# ============================================================================
# test_enable.py  Known answers of the enable bench's figures
# ============================================================================
"""Known-answer tests of the enable bench's post script (benches/enable.py) on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("enable_post", ROOT / "benches" / "enable.py")
enable = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(enable)

I0 = 5e-6
IQ = 31e-6
DT = 20e-9
T = np.round(np.arange(0.0, enable.T_END + DT / 2, DT), 12)


def ramp_on(t, t_on, t_ramp):
    """0 before t_on, rising linearly to 1 over t_ramp."""
    return np.clip((t - t_on) / t_ramp, 0, 1)


def blip(t, t_edge, size, width=0.2e-6):
    """A kick of relative size `size` that starts at t_edge and dies out over `width`."""
    return np.where(t >= t_edge, size * np.exp(-(t - t_edge) / width), 0.0)


def record(kicks=None, snk_ramp=2e-6, src_ramp=3e-6, saved_snk=1.0, saved_src=1.0, snk_off=0.0):
    """A toggle table: isnk0 off over T_SNK_OFF .. T_SNK_ON, isrc0 off over T_SRC_OFF .. T_SRC_ON,
    each back on along a linear ramp; kicks maps (output column, edge time) to a relative kick."""
    snk0 = I0 * np.where(T < enable.T_SNK_OFF, 1.0, snk_off + (1 - snk_off) * ramp_on(T, enable.T_SNK_ON, snk_ramp))
    src0 = I0 * np.where(T < enable.T_SRC_OFF, 1.0, ramp_on(T, enable.T_SRC_ON, src_ramp))
    outs = [snk0] + [np.full_like(T, I0) for _ in range(7)] + [src0] + [np.full_like(T, I0) for _ in range(3)]
    for (col, t_edge), size in (kicks or {}).items():
        outs[col] = outs[col] * (1 + blip(T, t_edge, size))
    # vdd carries the quiescent current and the sources' currents, the sink's rail its current
    snk_cut = saved_snk * (I0 - snk0)
    src_cut = saved_src * (I0 - src0)
    supply = IQ + 4 * I0 - src_cut
    rail = I0 - snk_cut
    cols = [T, -supply, -rail] + [o for o in outs[:8]] + [-o for o in outs[8:]]
    return np.column_stack(cols)


def off_table(vdd=1.8, snk_peak=2e-9, src_peak=0.3e-9, span=(0.0, None)):
    v = np.linspace(span[0], vdd if span[1] is None else span[1], 400)
    t = np.linspace(50e-6, 1500e-6, v.size)
    i_snk = -snk_peak * (v / vdd) ** 2
    i_src = src_peak * (1 - v / vdd)
    return np.column_stack([t, np.full_like(v, vdd), v, i_snk, v, i_src])


# ------------------------------------------------------------------ known answers

def test_a_clean_toggle_reads_full_saving_and_no_kick():
    f = enable.toggle_figures(record())
    assert f["saved_pct"] == pytest.approx(100.0, rel=1e-6)
    assert f["kick_pct"] == pytest.approx(0.0, abs=1e-9)


def test_kick_reads_percent_of_the_other_outputs_current():
    f = enable.toggle_figures(record(kicks={(3, enable.T_SNK_OFF): 0.008}))
    assert f["kick_pct"] == pytest.approx(0.8, rel=1e-3)
    assert f["kick_snk_off_pct"] == pytest.approx(0.8, rel=1e-3)
    assert f["kick_snk_on_pct"] == pytest.approx(0.0, abs=1e-9)


def test_kick_takes_the_worst_output_and_edge_in_both_orders_and_signs():
    for a, b in ((0.004, -0.009), (-0.009, 0.004)):
        f = enable.toggle_figures(record(kicks={(2, enable.T_SRC_ON): a, (9, enable.T_SNK_ON): b}))
        assert f["kick_pct"] == pytest.approx(0.9, rel=1e-3)
        assert max(f["kick_src_on_pct"], f["kick_snk_on_pct"]) == pytest.approx(0.9, rel=1e-3)
        assert min(f["kick_src_on_pct"], f["kick_snk_on_pct"]) == pytest.approx(0.4, rel=1e-3)


def test_the_switched_output_is_not_read_as_kicked():
    f = enable.toggle_figures(record())
    assert f["kick_snk_off_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["kick_src_off_pct"] == pytest.approx(0.0, abs=1e-9)


def test_settle_reads_the_ramp_to_two_percent():
    f = enable.toggle_figures(record(snk_ramp=2e-6, src_ramp=4e-6))
    assert f["settle_snk_us"] == pytest.approx(2e-6 * 0.98 * 1e6, rel=1e-2)
    assert f["settle_src_us"] == pytest.approx(4e-6 * 0.98 * 1e6, rel=1e-2)
    assert f["settle_us"] == pytest.approx(3.92, rel=1e-2)
    f = enable.toggle_figures(record(snk_ramp=4e-6, src_ramp=2e-6))
    assert f["settle_us"] == pytest.approx(3.92, rel=1e-2)


def test_saved_counts_the_sinks_rail_and_takes_the_least_in_both_orders():
    for a, b in ((0.7, 0.95), (0.95, 0.7)):
        f = enable.toggle_figures(record(saved_snk=a, saved_src=b))
        assert f["saved_snk_pct"] == pytest.approx(100 * a, rel=1e-6)
        assert f["saved_src_pct"] == pytest.approx(100 * b, rel=1e-6)
        assert f["saved_pct"] == pytest.approx(70.0, rel=1e-6)


def test_off_reads_the_worst_pin_current_in_na():
    f = enable.off_figures(off_table(snk_peak=2e-9, src_peak=0.3e-9))
    assert f["off_snk_na"] == pytest.approx(2.0, rel=1e-3)
    assert f["off_src_na"] == pytest.approx(0.3, rel=1e-3)
    assert f["off_na"] == pytest.approx(2.0, rel=1e-3)
    f = enable.off_figures(off_table(snk_peak=0.3e-9, src_peak=2e-9))
    assert f["off_na"] == pytest.approx(2.0, rel=1e-3)


def test_off_leaves_out_pins_beyond_the_rails():
    tab = off_table(snk_peak=1e-9, src_peak=1e-9, span=(-0.3, 2.1))
    tab[tab[:, 2] < 0, 3] = 1e-3  # a forward junction below 0 V is not the enable's leakage
    assert enable.off_figures(tab)["off_snk_na"] < 1.01


# ------------------------------------------------------------------ faults: no figure

def test_an_enable_that_does_not_act_gives_no_figure():
    with pytest.raises(MeasureError, match="did not act"):
        enable.toggle_figures(record(snk_off=0.5))


def test_a_dead_output_gives_no_figure():
    tab = record()
    tab[:, 3 + 4] = 0.0
    with pytest.raises(MeasureError, match="not on"):
        enable.toggle_figures(tab)


def test_a_short_or_ragged_record_gives_no_figure():
    tab = record()
    with pytest.raises(MeasureError, match="covers"):
        enable.toggle_figures(tab[T < 100e-6])
    with pytest.raises(MeasureError, match="columns"):
        enable.toggle_figures(tab[:, :-1])


def test_a_pin_ramp_that_misses_the_range_gives_no_figure():
    with pytest.raises(MeasureError, match="spans"):
        enable.off_figures(off_table(span=(0.3, None)))
    with pytest.raises(MeasureError, match="spans"):
        enable.off_figures(off_table(span=(0.0, 1.5)))


def test_missing_or_garbled_files_give_no_figure(tmp_path):
    with pytest.raises(MeasureError):
        enable.figures(tmp_path)
    np.savetxt(tmp_path / "enable_tran.txt", record(), fmt="%.10e")
    with pytest.raises(MeasureError):
        enable.figures(tmp_path)
    np.savetxt(tmp_path / "enable_off.txt", off_table(), fmt="%.10e")
    f = enable.figures(tmp_path)
    assert f["off_na"] == pytest.approx(2.0, rel=1e-3) and f["saved_pct"] == pytest.approx(100.0, rel=1e-6)
    (tmp_path / "enable_off.txt").write_text("0 1.8 0.1 x 0.2 0\n")
    with pytest.raises(MeasureError):
        enable.figures(tmp_path)


def test_main_without_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert enable.main() == 1
    assert "enable: no figure" in capsys.readouterr().out
