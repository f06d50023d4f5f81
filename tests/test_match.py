# ============================================================================
# test_match.py  Known answers for benches/match.py
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from kbias.measure import MeasureError

match = load("match")
CASES = Path(__file__).parent / "cases"
RAIL = np.arange(-0.1, 0.6 + 1e-9, 0.05)


def sweep(n, gains, sign=1.0, iref=lambda r: 5e-6 * (1 + 0.02 * r)):
    """Pin k = rail + 0.65 + 0.01 k; output k carries gains[k] * I_ref(rail), flat in the pin.

    The rail stands in for the transient's time column, as both ramp together.
    """
    rows, refs = [], []
    for r in RAIL:
        row = [r]
        for k in range(n):
            row += [r + 0.65 + 0.01 * k, sign * gains[k] * iref(r)]
        rows.append(row)
        refs.append([r, iref(r)])
    return np.array(rows), np.array(refs)


def write_run(tmp: Path, snk_gains, src_gains, **kw):
    s, ref = sweep(8, snk_gains, sign=-1.0, **kw)
    r, _ = sweep(4, src_gains, **kw)
    np.savetxt(tmp / "match_snk.txt", s)
    np.savetxt(tmp / "match_src.txt", r)
    np.savetxt(tmp / "match_ref.txt", ref)


def test_known_ratios(tmp_path):
    write_run(tmp_path, [1.0, 1.02, 0.98, 1, 1, 1, 1, 0.6], [1.0, 1.0, 2.0, 1.01])
    f = match.figures(tmp_path)
    assert f["sink1"] == pytest.approx(1.02, rel=1e-9)
    assert f["sink2"] == pytest.approx(0.98, rel=1e-9)
    assert f["src2"] == pytest.approx(2.0, rel=1e-9)
    assert f["src3"] == pytest.approx(1.01, rel=1e-9)
    # sink0's pin reaches 0.9 V at rail 0.25: I_ref there is 5 uA (1 + 0.005)
    assert f["iref_ua"] == pytest.approx(5.025, rel=1e-9)


def test_reference_taken_where_each_pin_is_at_0v9():
    # a reference that doubles along the sweep: each output's ratio must still be its own gain
    s, rs = sweep(8, [1.1] * 8, iref=lambda r: 4e-6 * (1 + 2 * r))
    got = match.ratios(s, rs, 8, "sink")
    assert got["sink0"][1] == pytest.approx(4e-6 * 1.5, rel=1e-9)
    assert got["sink7"][1] == pytest.approx(4e-6 * (1 + 2 * 0.18), rel=1e-9)
    assert all(i / r == pytest.approx(1.1, rel=1e-9) for i, r in got.values())


def test_refuses_no_conduction(tmp_path):
    write_run(tmp_path, [1.0] * 8, [1.0] * 4, iref=lambda r: 1e-6 + 0 * r)
    with pytest.raises(MeasureError, match="does not conduct"):
        match.figures(tmp_path)
    write_run(tmp_path, [1.0] * 8, [1.0, 1.0, 0.4, 1.0])
    with pytest.raises(MeasureError, match="src2"):
        match.figures(tmp_path)


def test_refuses_tables_that_do_not_share_points(tmp_path):
    s, rs = sweep(8, [1.0] * 8)
    with pytest.raises(MeasureError, match="share"):
        match.ratios(s, rs[:-1], 8, "sink")


def test_missing_and_garbled_input(tmp_path, capsys, monkeypatch):
    with pytest.raises(MeasureError, match="no such file"):
        match.figures(tmp_path)
    write_run(tmp_path, [1.0] * 8, [1.0] * 4)
    (tmp_path / "match_ref.txt").write_text((CASES / "table_ragged.txt").read_text())
    with pytest.raises(MeasureError):
        match.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert match.main() == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "sink0" not in out
