# ============================================================================
# test_sweeps_record.py  The sweeps' plot and record on synthetic tables
# ============================================================================
from test_tempsweep import sweep_rows

from kbias.plots import CORNERS, current_vs_temperature
from kbias.sweeps import read_part, temp_section
from kbias.tempsweep import write_table


def write_run(tmp, failed=None, missing=None):
    for corner in CORNERS:
        if corner == missing:
            continue
        folder = tmp / "temp" / corner
        folder.mkdir(parents=True)
        write_table(folder / "temp_sweep.csv", sweep_rows(slope=0.0025, failed=failed.get(corner, ())
                                                          if failed else ()))


def test_record_of_a_passed_run(tmp_path):
    write_run(tmp_path)
    lines, ok = temp_section(tmp_path, "signoff sim x", 0, "")
    text = "\n".join(lines)
    assert ok
    assert "| tt | 4.412 | 5 | 5.725 |" in text
    assert "failed" not in text
    heads = [line for line in lines if line.startswith("### ")]
    assert heads == ["### 1.1 Corner tt", "### 1.2 Corner ss", "### 1.3 Corner ff"]


def test_failed_point_and_missing_table_are_recorded(tmp_path):
    write_run(tmp_path, failed={"ss": (45,)}, missing="ff")
    lines, ok = temp_section(tmp_path, "signoff sim x", 1, "temp ss: exited with 1")
    text = "\n".join(lines)
    assert not ok
    assert "| 45 | | | | | | | | failed: did not converge |" in text
    assert "| ff | failed: no table" in text
    assert "temp ss: exited with 1" in text


def test_nonzero_status_alone_fails(tmp_path):
    write_run(tmp_path)
    assert not temp_section(tmp_path, "signoff sim x", 1, "")[1]


def test_part_without_status_reads_as_failed(tmp_path):
    (tmp_path / "temp.cmd").write_text("signoff sim x\n")
    assert read_part(tmp_path, "temp") == ("signoff sim x", -1, "")
    (tmp_path / "temp.rc").write_text("0\n")
    assert read_part(tmp_path, "temp")[1] == 0


def test_plot_is_small(tmp_path):
    write_run(tmp_path, failed={"tt": (0,)})
    out = current_vs_temperature(tmp_path, tmp_path)
    assert out.name == "current_vs_temperature.png"
    assert 1000 < out.stat().st_size < 60_000
