# ============================================================================
# test_sat.py  Known answers of the sat bench's figures
# ============================================================================
"""Known-answer tests of the sat bench's post script (benches/sat.py) on synthetic probe dumps."""

import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("sat_post", ROOT / "benches" / "sat.py")
sat = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sat)

N_SNK, N_SRC = 8, 4
# fingers per group in the synthetic netlist: a cascode of 3 fingers, a mirror of 1 unit
FINGERS = {"mb": 1, "md": 3}


def groups():
    g = ["snk_in_mb", "snk_in_md"] + [f"snk{k}_{p}" for k in range(N_SNK) for p in ("mb", "md")]
    g += ["src_in_mb", "src_in_md"] + [f"src{k}_{p}" for k in range(N_SRC) for p in ("mb", "md")]
    return g


def columns():
    cols = []
    for g in groups():
        for f in range(FINGERS[g[-2:]]):
            for prm in ("vds", "vdsat"):
                cols.append({"group": g, "device": f"xdut.{g}.xf{f}", "param": prm,
                             "vector": f"@m.xdut.{g}.xf{f}[{prm}]"})
    return cols


def default_margin(group, finger, pin):
    """Margin (V) of one unit against its pin's voltage. MD: pin - 0.25 V (least 0.15 V at the 0.4 V
    sink edge); MB: 0.08 V flat; inputs 0.2 V. Sources use the distance from VDD instead."""
    if group.endswith("_md") and "_in_" not in group:
        return pin - 0.25
    return 0.08 if group.endswith("_mb") and "_in_" not in group else 0.2


def write_run(path: Path, margin=default_margin, vdd=1.8, iref=5e-6, snk_v=None):
    """A run folder: pin tables, reference tables and the probe dumps; vdsat is 0.05 V everywhere and
    vds = margin + vdsat (a PMOS writes negative values: the script takes magnitudes)."""
    path.mkdir(parents=True, exist_ok=True)
    cols = columns()
    (path / "sat_dev.json").write_text(json.dumps(cols))
    for bank, n, scale, pins in (
            ("snk", N_SNK, np.arange(0.6, 3.4001, 0.01), None),
            ("src", N_SRC, np.arange(-1.4, 1.3001, 0.01), None)):
        if bank == "snk":
            pins = scale - 1.15 if snk_v is None else snk_v
            pinv = pins
        else:
            pins = scale + 0.65
            pinv = vdd - pins   # a source device's margin is read against its headroom to VDD
        np.savetxt(path / f"sat_{bank}.txt",
                   np.column_stack([scale, np.full(scale.size, vdd)] + [pins] * n))
        np.savetxt(path / f"sat_ref_{bank}.txt", np.column_stack([scale, np.full(scale.size, iref)]))
        sign = 1 if bank == "snk" else -1
        data = []
        for c in cols:
            g = c["group"]
            f = int(c["device"].rsplit("xf", 1)[1])
            if g.startswith(bank):
                m = np.array([margin(g, f, p) for p in pinv])
            else:
                m = np.full(scale.size, 0.3)
            val = m + 0.05 if c["param"] == "vds" else np.full(scale.size, 0.05)
            data += [scale, sign * val]
        np.savetxt(path / f"sat_dev_{bank}.txt", np.column_stack(data))
    return path


def test_known_answer(tmp_path):
    f = sat.figures(write_run(tmp_path))
    # sink MD: pin - 0.25 at 0.4 V -> 150 mV; source MD: (VDD - pin) - 0.25 at pin = VDD - 0.4 -> 150 mV;
    # every MB 80 mV: out = least(MB, MD) = 80 mV; mirror = MB and inputs (200 mV) -> 80 mV
    assert f["out_mv"] == pytest.approx(80.0, rel=1e-6)
    assert f["mirror_mv"] == pytest.approx(80.0, rel=1e-6)
    assert f["snk3_md_mv"] == pytest.approx(150.0, rel=1e-6)
    assert f["src1_md_mv"] == pytest.approx(150.0, rel=1e-6)
    assert f["snk_in_md_mv"] == pytest.approx(200.0, rel=1e-6)


def test_edges_are_exact(tmp_path):
    # MD margin is pin - 0.45: negative below 0.45 V; at the 0.4 V edge it is -50 mV, and the source
    # MD at VDD - 0.4 V likewise. An edge taken at 0.3 V or at VDD would read -150 mV or -450 mV.
    def m(g, f, pin):
        return pin - 0.45 if g.endswith("_md") and "_in_" not in g else 0.2
    f = sat.figures(write_run(tmp_path, margin=m))
    assert f["out_mv"] == pytest.approx(-50.0, rel=1e-6)
    assert f["mirror_mv"] == pytest.approx(200.0, rel=1e-6)


def _one_bad(where, value):
    def m(g, f, pin):
        if g == where[0] and f == where[1]:
            return value
        return default_margin(g, f, pin)
    return m


@pytest.mark.parametrize("where", [("snk0_md", 0), ("snk7_md", 2), ("src0_md", 2), ("src3_md", 0)])
def test_out_least_in_any_position(tmp_path, where):
    # one unit of one cascode at 30 mV: out_mv finds it wherever it is; mirror_mv does not look at MD
    f = sat.figures(write_run(tmp_path, margin=_one_bad(where, 0.030)))
    assert f["out_mv"] == pytest.approx(30.0, rel=1e-6)
    assert f["mirror_mv"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("where", [("snk_in_mb", 0), ("src_in_mb", 0), ("snk0_mb", 0), ("src3_mb", 0)])
def test_mirror_least_in_any_position(tmp_path, where):
    f = sat.figures(write_run(tmp_path, margin=_one_bad(where, 0.040)))
    assert f["mirror_mv"] == pytest.approx(40.0, rel=1e-6)
    assert f["out_mv"] == pytest.approx(40.0 if "_in_" not in where[0] else 80.0, rel=1e-6)


def test_input_cascode_enters_neither_figure(tmp_path):
    f = sat.figures(write_run(tmp_path, margin=_one_bad(("snk_in_md", 1), 0.010)))
    assert f["snk_in_md_mv"] == pytest.approx(10.0, rel=1e-6)
    assert f["out_mv"] == pytest.approx(80.0, rel=1e-6)
    assert f["mirror_mv"] == pytest.approx(80.0, rel=1e-6)


def test_sweep_that_does_not_bracket_fails(tmp_path):
    rail = np.arange(0.6, 3.4001, 0.01)
    with pytest.raises(MeasureError, match="bracket"):
        sat.figures(write_run(tmp_path, snk_v=np.linspace(0.45, 1.9, rail.size)))


def test_macro_that_does_not_conduct_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not conduct"):
        sat.figures(write_run(tmp_path, iref=1e-6))


def test_missing_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    run = write_run(tmp_path / "a")
    (run / "sat_dev.json").unlink()
    with pytest.raises(MeasureError, match="sat_dev.json"):
        sat.figures(run)
    run = write_run(tmp_path / "b")
    (run / "sat_dev.json").write_text("[{\"group\": ")
    with pytest.raises(MeasureError):
        sat.figures(run)
    run = write_run(tmp_path / "c")
    shutil.copy(CASES / "table_nan.txt", run / "sat_dev_src.txt")
    with pytest.raises(MeasureError):
        sat.figures(run)
    run = write_run(tmp_path / "d")
    tab = np.loadtxt(run / "sat_dev_snk.txt")
    np.savetxt(run / "sat_dev_snk.txt", tab[:, :-2])     # a column pair short of the json
    with pytest.raises(MeasureError, match="columns"):
        sat.figures(run)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert sat.main() == 1
    assert "sat: no figure" in capsys.readouterr().out


def test_group_without_vdsat_fails(tmp_path):
    run = write_run(tmp_path)
    cols = json.loads((run / "sat_dev.json").read_text())
    for c in cols:
        if c["group"] == "snk2_mb" and c["param"] == "vdsat":
            c["param"] = "id"
    (run / "sat_dev.json").write_text(json.dumps(cols))
    with pytest.raises(MeasureError, match="vds and vdsat"):
        sat.figures(run)
