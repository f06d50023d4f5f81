# ============================================================================
# test_line.py  Known answers of the line bench's figures
# ============================================================================
"""Known-answer tests of the line bench's post script (benches/line.py)."""
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from kbias.measure import MeasureError

line = load("line")
CASES = Path(__file__).parent / "cases"
VDDS = np.round(np.arange(1.62, 1.98 + 1e-9, 0.06), 4)   # 7 values, 1.80 among them
RAIL = np.arange(-0.4, 1.0 + 1e-9, 0.1)


def i_ref(vdd):
    return 5e-6 * (1 + 0.01 * (vdd - 1.8))


def tables(n, slopes, sign=1.0, ref=i_ref, vdds=VDDS, offset=1.15):
    """A nested sweep: rail inner, supply outer. Output k's current at 0.9 V is 5 uA (1 + slopes[k] (vdd - 1.8));
    the pin follows the rail one to one (pin = vdd + rail - offset) and the current slopes 0.1%/V in pin."""
    rows, refs = [], []
    for vdd in vdds:
        for r in RAIL:
            pin = vdd + r - offset
            row = [r, vdd]
            for k in range(n):
                i = 5e-6 * (1 + slopes[k] * (vdd - 1.8)) * (1 + 0.001 * (pin - 0.9))
                row += [pin + 0.001 * k, sign * i]
            rows.append(row)
            refs.append([r, ref(vdd)])
    return np.array(rows), np.array(refs)


def write_run(tmp: Path, snk_slopes, src_slopes, **kw):
    snk, rs = tables(8, snk_slopes, **kw)
    src, rr = tables(4, src_slopes, **kw)
    np.savetxt(tmp / "line_snk.txt", snk)
    np.savetxt(tmp / "line_ref_snk.txt", rs)
    np.savetxt(tmp / "line_src.txt", src)
    np.savetxt(tmp / "line_ref_src.txt", rr)


def test_known_answer(tmp_path):
    # 2%/V over 0.36 V is 0.72% of the 1.80 V value; the sources' 5%/V is 1.8%
    write_run(tmp_path, [0.02] * 8, [0.05] * 4)
    f = line.figures(tmp_path)
    assert f["isnk0_pct"] == pytest.approx(0.72, rel=1e-3)
    assert f["isrc3_pct"] == pytest.approx(1.8, rel=1e-3)
    assert f["dev_pct"] == pytest.approx(1.8, rel=1e-3)
    assert f["worst_out"] == 8


def test_sign_of_current_and_of_slope(tmp_path):
    # ngspice's sign of a pin current and a current that falls with the supply give the same figure
    write_run(tmp_path, [-0.02] * 8, [0.02] * 4, sign=-1.0)
    f = line.figures(tmp_path)
    assert f["isnk0_pct"] == pytest.approx(0.72, rel=1e-3)
    assert f["dev_pct"] == pytest.approx(0.72, rel=1e-3)


def test_worst_in_both_orders(tmp_path):
    snk = [0.01] * 8
    snk[5] = 0.04
    src = [0.01] * 4
    src[2] = 0.03
    write_run(tmp_path, snk, src)
    f = line.figures(tmp_path)
    assert f["worst_out"] == 5 and f["dev_pct"] == pytest.approx(1.44, rel=1e-3)
    snk[5], src[2] = 0.03, 0.04
    write_run(tmp_path, snk, src)
    f = line.figures(tmp_path)
    assert f["worst_out"] == 10 and f["dev_pct"] == pytest.approx(1.44, rel=1e-3)


def test_mid_supply_is_the_reference():
    pts = [(1.62, 4.9e-6), (1.80, 5.0e-6), (1.98, 5.2e-6)]
    assert line.line_pct(pts) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="1.8"):
        line.line_pct([(1.62, 4.9e-6), (1.98, 5.2e-6)])


def test_refuses_a_macro_that_does_not_conduct(tmp_path):
    write_run(tmp_path, [0.0] * 8, [0.0] * 4, ref=lambda v: 1e-6 * (1 + 0.01 * (v - 1.8)))
    with pytest.raises(MeasureError, match="does not conduct"):
        line.figures(tmp_path)


def test_refuses_a_reference_current_not_recorded_per_point(tmp_path):
    write_run(tmp_path, [0.0] * 8, [0.0] * 4, ref=lambda v: 4.98798e-6)
    with pytest.raises(MeasureError, match="per point"):
        line.figures(tmp_path)


def test_refuses_a_sweep_without_the_mid_supply(tmp_path):
    write_run(tmp_path, [0.0] * 8, [0.0] * 4, vdds=np.array([1.62, 1.70, 1.98]))
    with pytest.raises(MeasureError, match="1.8"):
        line.figures(tmp_path)


def test_refuses_pins_that_do_not_reach_0v9(tmp_path):
    write_run(tmp_path, [0.0] * 8, [0.0] * 4, offset=2.5)
    with pytest.raises(MeasureError, match="bracket"):
        line.figures(tmp_path)


def test_missing_and_garbled_input(tmp_path, capsys, monkeypatch):
    with pytest.raises(MeasureError, match="no such file"):
        line.figures(tmp_path)
    write_run(tmp_path, [0.0] * 8, [0.0] * 4)
    (tmp_path / "line_src.txt").write_text((CASES / "table_text.txt").read_text())
    with pytest.raises(MeasureError):
        line.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line.main() == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "dev_pct" not in out
