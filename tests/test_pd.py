# ============================================================================
# test_pd.py  Known answers of the pd bench's figures
# ============================================================================
"""Known-answer tests of the pd bench's post script (benches/pd.py) and of its deck's initial states."""

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError, flatten
from kbias.probe import TOP_LINE

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("pd_bench", ROOT / "benches" / "pd.py")
pd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pd)

CELLS = ["kb_ref", "kb_vkn", "kb_sink", "kb_core", "kb_vkp", "kb_src", "kb_startup", "kb_pd"]
VDD = 1.98
DT = 10e-9
T = np.round(np.arange(0.0, pd.T_END + DT / 2, DT), 12)


def settle(start, final, tau=50e-9):
    return final + (start - final) * np.exp(-T / tau)


def runs(finals_hi, finals_lo, idd_hi=-20e-9, idd_lo=-20e-9):
    """Two runs: every net from VDD (hi) or 0 V (lo) toward its final value."""
    hi = (T, np.full_like(T, VDD), np.full_like(T, idd_hi),
          {n: settle(VDD, f) for n, f in finals_hi.items()})
    lo = (T, np.full_like(T, VDD), np.full_like(T, idd_lo),
          {n: settle(0.0, f) for n, f in finals_lo.items()})
    return hi, lo


# ------------------------------------------------------------------ known answers

def test_float_reads_the_difference_in_mv():
    hi, lo = runs({"v(a)": 0.0, "v(b)": 0.95, "v(c)": VDD}, {"v(a)": 0.0, "v(b)": 0.90, "v(c)": VDD})
    assert pd.figures(hi, lo)["float_mv"] == pytest.approx(50.0, rel=1e-6)


def test_float_is_zero_when_every_net_is_held():
    hi, lo = runs({"v(a)": 0.0, "v(b)": VDD}, {"v(a)": 0.0, "v(b)": VDD})
    assert pd.figures(hi, lo)["float_mv"] == pytest.approx(0.0, abs=1e-9)


def test_float_worst_net_in_both_orders_and_signs():
    for names in (("v(a)", "v(b)"), ("v(b)", "v(a)")):
        hi, lo = runs({names[0]: 1.0, names[1]: 0.5}, {names[0]: 1.03, names[1]: 0.42})
        assert pd.figures(hi, lo)["float_mv"] == pytest.approx(80.0, rel=1e-6)


def test_a_floating_net_reads_the_supply():
    hi = (T, np.full_like(T, VDD), np.full_like(T, -1e-9), {"v(a)": np.full_like(T, VDD)})
    lo = (T, np.full_like(T, VDD), np.full_like(T, -1e-9), {"v(a)": np.zeros_like(T)})
    assert pd.figures(hi, lo)["float_mv"] == pytest.approx(VDD * 1e3, rel=1e-9)


def test_idd_reads_na_the_larger_run_in_both_orders():
    for a, b in ((-20e-9, -30e-9), (-30e-9, -20e-9)):
        hi, lo = runs({"v(a)": 0.0}, {"v(a)": 0.0}, idd_hi=a, idd_lo=b)
        assert pd.figures(hi, lo)["idd_na"] == pytest.approx(30.0, rel=1e-9)


def test_idd_is_read_at_the_end_not_during_the_start():
    hi, lo = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    i = np.full_like(T, -5e-9)
    i[T < 1e-6] = -1e-3  # the charge of the first microsecond is not leakage
    hi = (hi[0], hi[1], i, hi[3])
    assert pd.figures(hi, lo)["idd_na"] == pytest.approx(20.0, rel=1e-9)


# ------------------------------------------------------------------ faults: no figure

def test_a_run_that_did_not_start_from_its_state_gives_no_figure():
    hi, lo = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    bad = dict(hi[3])
    bad["v(a)"] = settle(0.0, 0.0)  # no .ic: starts at its PD level in the hi run
    with pytest.raises(MeasureError, match="starts at"):
        pd.figures((hi[0], hi[1], hi[2], bad), lo)
    bad = dict(lo[3])
    bad["v(a)"] = settle(VDD, 0.0)
    with pytest.raises(MeasureError, match="starts at"):
        pd.figures(hi, (lo[0], lo[1], lo[2], bad))


def test_short_or_mismatched_runs_give_no_figure():
    hi, lo = runs({"v(a)": 0.0}, {"v(b)": 0.0})
    with pytest.raises(MeasureError, match="different nets"):
        pd.figures(hi, lo)
    hi, lo = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    k = T < 10e-6
    short = (T[k], hi[1][k], hi[2][k], {"v(a)": hi[3]["v(a)"][k]})
    with pytest.raises(MeasureError, match="covers"):
        pd.figures(short, lo)
    with pytest.raises(MeasureError, match="supply"):
        pd.figures((hi[0], np.zeros_like(T), hi[2], hi[3]), lo)


def write(folder: Path, nets, hi, lo, hi15=None, lo15=None, others=None):
    """The eight runs' tables; code 15's runs default to code 0's, the crossed cases' to code 0's."""
    (folder / "pd.json").write_text(json.dumps({"nets": nets}))
    hi15 = hi if hi15 is None else hi15
    lo15 = lo if lo15 is None else lo15
    others = others or {}
    tables = [("hi", hi), ("lo", lo), ("hi15", hi15), ("lo15", lo15)]
    for tag in ("0h", "15l"):
        h, l = others.get(tag, (hi, lo))
        tables += [("hi" + tag, h), ("lo" + tag, l)]
    for name, (t, vdd, idd, v) in tables:
        vecs = [vdd, idd] + [v[n] for n in nets]
        np.savetxt(folder / f"pd.{name}.txt", np.column_stack([c for y in vecs for c in (t, y)]),
                   fmt="%.10e")


def test_post_reads_the_run_folder(tmp_path):
    hi, lo = runs({"v(a)": 0.0, "v(b)": 0.95}, {"v(a)": 0.0, "v(b)": 0.90}, idd_hi=-7e-9)
    write(tmp_path, ["v(a)", "v(b)"], hi, lo)
    f = pd.post(tmp_path)
    assert f["float_mv"] == pytest.approx(50.0, rel=1e-6)
    assert f["idd_na"] == pytest.approx(20.0, rel=1e-6)


def test_post_takes_the_leakier_code_in_both_orders(tmp_path):
    low, high = runs({"v(a)": 0.0}, {"v(a)": 0.0}, -3e-9, -3e-9), runs({"v(a)": 0.0}, {"v(a)": 0.0}, -9e-9, -9e-9)
    write(tmp_path, ["v(a)"], *low, *high)
    f = pd.post(tmp_path)
    assert (f["idd_na"], f["idd_code0_na"], f["idd_code15_na"]) == pytest.approx((9.0, 3.0, 9.0), rel=1e-6)
    write(tmp_path, ["v(a)"], *high, *low)
    f = pd.post(tmp_path)
    assert (f["idd_na"], f["idd_code0_na"], f["idd_code15_na"]) == pytest.approx((9.0, 9.0, 3.0), rel=1e-6)


def test_post_takes_the_leakier_enable_level_in_both_orders(tmp_path):
    low, high = runs({"v(a)": 0.0}, {"v(a)": 0.0}, -3e-9, -3e-9), runs({"v(a)": 0.0}, {"v(a)": 0.0}, -11e-9, -11e-9)
    for leaky, quiet in (("0h", "15l"), ("15l", "0h")):
        write(tmp_path, ["v(a)"], *low, *low, others={leaky: high, quiet: low})
        f = pd.post(tmp_path)
        assert f["idd_na"] == pytest.approx(11.0, rel=1e-6)
        key = {"0h": "idd_code0_en1_na", "15l": "idd_code15_en0_na"}
        assert (f[key[leaky]], f[key[quiet]], f["idd_code0_na"]) == pytest.approx((11.0, 3.0, 3.0), rel=1e-6)


def test_post_takes_the_float_of_a_crossed_case(tmp_path):
    held = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    floating = runs({"v(a)": 0.0}, {"v(a)": 0.3})
    write(tmp_path, ["v(a)"], *held, *held, others={"15l": floating})
    assert pd.post(tmp_path)["float_mv"] == pytest.approx(300.0, rel=1e-6)


def test_post_takes_the_larger_float_over_the_codes(tmp_path):
    held = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    floating = runs({"v(a)": 0.0}, {"v(a)": 0.2})
    write(tmp_path, ["v(a)"], *held, *floating)
    assert pd.post(tmp_path)["float_mv"] == pytest.approx(200.0, rel=1e-6)
    write(tmp_path, ["v(a)"], *floating, *held)
    assert pd.post(tmp_path)["float_mv"] == pytest.approx(200.0, rel=1e-6)


def test_post_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        pd.post(tmp_path)
    hi, lo = runs({"v(a)": 0.0}, {"v(a)": 0.0})
    write(tmp_path, ["v(a)"], hi, lo)
    (tmp_path / "pd.lo.txt").unlink()
    with pytest.raises(MeasureError):
        pd.post(tmp_path)
    write(tmp_path, ["v(a)"], hi, lo)
    (tmp_path / "pd.hi15.txt").unlink()
    with pytest.raises(MeasureError):
        pd.post(tmp_path)
    write(tmp_path, ["v(a)"], hi, lo)
    (tmp_path / "pd.lo0h.txt").unlink()
    with pytest.raises(MeasureError):
        pd.post(tmp_path)
    write(tmp_path, ["v(a)"], hi, lo)
    (tmp_path / "pd.json").write_text(json.dumps({"nets": ["v(a)", "v(b)"]}))
    with pytest.raises(MeasureError, match="columns"):
        pd.post(tmp_path)
    (tmp_path / "pd.json").write_text("{not json")
    with pytest.raises(MeasureError):
        pd.post(tmp_path)


def test_main_without_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pd.main(["pd.py"]) == 1
    assert "pd: no figure" in capsys.readouterr().out


# ------------------------------------------------------------------ the macro's nets and the deck

def schematic_devices():
    return flatten([ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "kunzite_bias.spice"],
                   TOP_LINE)


def test_macro_nets_are_the_inner_nets_only():
    nets = pd.macro_nets(schematic_devices())
    for n in ("xdut.nb", "xdut.pb", "xdut.nbs", "xdut.vkn", "xdut.pbs", "xdut.vkp", "xdut.pdn",
              "xdut.pdb", "xdut.xstart.st", "xdut.xstart.stb", "xdut.xcore.xref.n2d",
              "xdut.xcore.xref.n2s", "xdut.xcore.xsnk.xo7.mid", "xdut.xsrc.xo3.mid"):
        assert n in nets
    assert not {"vdd", "0", "pd", "isnk0", "isrc3"} & set(nets)


def test_the_probe_starts_every_macro_net(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    deck = tmp_path / "run.sp"
    deck.write_text("* run\nvsup vdd 0 1.8\n.control\ntran 1n 1u\n.endc\n.end\n")
    vecs = pd.write_probe(ROOT, cells)
    text = (tmp_path / "pd_start.sp").read_text().lower()
    ic = set(re.findall(r"^\.ic v\(([^)]+)\)=\{vic\}$", text, re.MULTILINE))
    assert ic == set(pd.macro_nets(schematic_devices())) == {v[2:-1] for v in vecs}
    assert ".control" not in text and text.startswith("* run\nvsup vdd 0 1.8\n")
    assert text.rstrip().endswith(".end")


def test_the_probe_fails_without_the_deck_or_nets(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    with pytest.raises(MeasureError, match="run.sp: no such file"):
        pd.write_probe(ROOT, cells)
    with pytest.raises(MeasureError, match="no net to start"):
        pd.start_cards([])
