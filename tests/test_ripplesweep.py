# ============================================================================
# test_ripplesweep.py  Ripple transfer of the fitted model
# ============================================================================
import numpy as np
import pytest
from test_fit import ac_rows

from kbias import fit, ripplesweep
from kbias.measure import MeasureError
from kbias.sweeps import ripple_section


def op_row(idc=5e-6):
    return np.concatenate(([0.0, 1.8, 50e-6], np.ravel([[0.9, idc]] * fit.N_OUT)))[None, :]


def test_transfer_known_answer_and_worst_of_each_bank():
    f = np.geomspace(1e3, 1e8, 51)
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    i = np.full((f.size, fit.N_OUT), 50e-9 + 0j)
    i[:, 3] = 30e-9 + 40e-9j
    i[:, 3][10] = 300e-9j
    i[:, 9] = 100e-9
    got_f, snk, src = ripplesweep.transfer_pct(ac_rows(f, v, i), op_row())
    assert snk[0] == pytest.approx(1.0) and snk[10] == pytest.approx(6.0)
    assert src == pytest.approx(np.full(f.size, 2.0))
    assert np.allclose(got_f, f)


def test_transfer_needs_conduction():
    f = np.geomspace(1e3, 1e8, 51)
    v = np.full((f.size, fit.N_OUT), 0.05 + 0j)
    with pytest.raises(MeasureError, match="conduct"):
        ripplesweep.transfer_pct(ac_rows(f, v, v), op_row(idc=1e-9))


def test_sweep_deck_puts_control_before_end():
    deck = ripplesweep.sweep_deck("title\nv1 a 0 1\n.end\n")
    assert deck.startswith("title\nv1 a 0 1\n")
    assert deck.rstrip().endswith(".endc\n.end")
    assert "ac dec 50 1k 100meg" in deck
    with pytest.raises(MeasureError):
        ripplesweep.sweep_deck("title\nv1 a 0 1\n")
    with pytest.raises(MeasureError):
        ripplesweep.sweep_deck("title\n.control\nop\n.endc\n.end\n")


def write_sweep(path, peak_at=40):
    f = np.geomspace(1e3, 1e8, 251)
    snk = np.full(f.size, 0.1)
    snk[peak_at] = 3.0
    src = np.linspace(0.1, 2.0, f.size)
    path.write_text("freq_hz,sink_pct,source_pct\n" + "".join(f"{a},{b},{c}\n" for a, b, c in zip(f, snk, src)))
    return f


def test_figures_peak_both_banks(tmp_path):
    f = write_sweep(tmp_path / "s.csv")
    fig = ripplesweep.figures(ripplesweep.read_sweep(tmp_path / "s.csv"))
    assert fig["snk_peak_pct"] == 3.0 and fig["snk_peak_mhz"] == pytest.approx(f[40] / 1e6)
    assert fig["src_peak_pct"] == 2.0 and fig["src_peak_mhz"] == pytest.approx(100.0)
    assert fig["src_10k_pct"] < fig["src_1m_pct"] < fig["src_100m_pct"]


def test_read_sweep_garbled(tmp_path):
    path = tmp_path / "s.csv"
    with pytest.raises(MeasureError, match="no such file"):
        ripplesweep.read_sweep(path)
    path.write_text("freq,sink\n1,2\n")
    with pytest.raises(MeasureError, match="not a ripple"):
        ripplesweep.read_sweep(path)
    path.write_text("freq_hz,sink_pct,source_pct\n" + "1,x,2\n" * 20)
    with pytest.raises(MeasureError):
        ripplesweep.read_sweep(path)


def test_run_corner_without_bench_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="run the model bench first"):
        ripplesweep.run_corner(tmp_path)


def test_record_marks_a_missing_corner_failed(tmp_path):
    lines, ok = ripple_section(tmp_path, "signoff sim x", 0, "")
    assert not ok
    assert "| tt | failed:" in "\n".join(lines)
