# ============================================================================
# test_start.py  Known answers of the start bench's figures
# ============================================================================
"""Known-answer tests of the start bench's post script (benches/start.py)."""

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from kbias.measure import MeasureError
from flatmacro import flat_macro

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("start_bench", ROOT / "benches" / "start.py")
start = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(start)

CELLS = ["kb_ref", "kb_vkn", "kb_sink", "kb_core", "kb_vkp", "kb_src", "kb_startup", "kb_pd"]
I_OP = 5e-6
I_LO = 1.3 * I_OP      # code 0
I_HI = 0.75 * I_OP     # code 15
DT = 10e-9
T = np.round(np.arange(0.0, start.T_END + DT / 2, DT), 12)


def wave(settle_ramp=None, settle_wake=None, i_op=I_OP, tau_wake=None, final_wake=None,
         pd_level=0.0, settle_code=None, tau_code=None, i_hi=I_HI, i_lo=I_LO, settle_pulse=None,
         final_pulse=None):
    """An output current: zero until the ramp's end (or a step at settle_ramp after it), at i_op,
    pd_level during PD, then a step back at settle_wake after PD falls (or an exponential rise);
    zero during the 200 ns pulse, then a step back at settle_pulse after PD falls again;
    i_lo at code 0, then i_hi at settle_code after the step to code 15 (or an exponential fall)."""
    y = np.zeros_like(T)
    t_on = start.T_RAMP_END + (settle_ramp or 0.0)
    y[T >= t_on] = i_op
    y[(T >= start.T_PD_RISE) & (T < start.T_PD_FALL)] = pd_level
    fin = i_op if final_wake is None else final_wake
    after = T >= start.T_PD_FALL
    if tau_wake is not None:
        y[after] = fin * (1 - np.exp(-(T[after] - start.T_PD_FALL) / tau_wake))
    else:
        y[after] = 0.0
        y[T >= start.T_PD_FALL + (settle_wake or 0.0)] = fin
    y[T >= start.T_PULSE] = 0.0
    y[T >= start.T_PULSE_FALL + (settle_pulse or 0.0)] = i_op if final_pulse is None else final_pulse
    y[T >= start.T_CODE_LO] = i_lo
    after = T >= start.T_CODE_HI
    if tau_code is not None:
        y[after] = i_hi + (i_lo - i_hi) * np.exp(-(T[after] - start.T_CODE_HI) / tau_code)
    else:
        y[T >= start.T_CODE_HI + (settle_code or 0.0)] = i_hi
    return y


def spike(y, t0, level, width=100e-9):
    """y with level over width from t0."""
    y = y.copy()
    y[(T >= t0) & (T < t0 + width)] = level
    return y


def run(outputs, op=None, inject=None, op15=None):
    op = {n: I_OP for n in outputs} if op is None else op
    op15 = {n: I_HI for n in outputs} if op15 is None else op15
    inject = {"min": np.zeros_like(T), "mip": np.zeros_like(T)} if inject is None else inject
    return start.figures(op, op15, T, outputs, inject)


# ------------------------------------------------------------------ known answers

def test_already_settled_reads_zero():
    f = run({"a": wave(), "b": wave()})
    assert f["ramp_us"] == 0.0
    assert f["wake_us"] == 0.0
    assert f["code_us"] == 0.0


def test_step_reads_its_time():
    f = run({"a": wave(settle_ramp=2e-6, settle_wake=3e-6, settle_code=4e-6)})
    assert f["ramp_us"] == pytest.approx(2.0, abs=0.02)
    assert f["wake_us"] == pytest.approx(3.0, abs=0.02)  # ramp and wake not swapped
    assert f["code_us"] == pytest.approx(4.0, abs=0.02)


def test_code_step_settles_at_tau_ln_of_step_over_band():
    # from 1.3 to 0.75 of 5 uA: within 2 % of 0.75 once 0.55 e^(-t/tau) <= 0.015
    f = run({"a": wave(tau_code=1e-6)})
    assert f["code_us"] == pytest.approx(np.log(0.55 / 0.015), rel=2e-3)  # 3.60 us


def test_exponential_settles_at_tau_ln50():
    f = run({"a": wave(tau_wake=1e-6)})
    assert f["wake_us"] == pytest.approx(np.log(50.0), rel=2e-3)  # 3.912 us


def test_sign_of_the_current_does_not_matter():
    f = run({"a": -wave(settle_wake=3e-6)}, op={"a": -I_OP})
    assert f["wake_us"] == pytest.approx(3.0, abs=0.02)


def test_worst_output_in_both_orders():
    slow, fast = wave(settle_wake=5e-6), wave(settle_wake=2e-6)
    assert run({"a": slow, "b": fast})["wake_us"] == pytest.approx(5.0, abs=0.02)
    assert run({"a": fast, "b": slow})["wake_us"] == pytest.approx(5.0, abs=0.02)
    slow, fast = wave(settle_ramp=4e-6), wave(settle_ramp=1e-6)
    assert run({"a": slow, "b": fast})["ramp_us"] == pytest.approx(4.0, abs=0.02)
    assert run({"a": fast, "b": slow})["ramp_us"] == pytest.approx(4.0, abs=0.02)
    slow, fast = wave(settle_code=6e-6), wave(settle_code=1e-6)
    assert run({"a": slow, "b": fast})["code_us"] == pytest.approx(6.0, abs=0.02)
    assert run({"a": fast, "b": slow})["code_us"] == pytest.approx(6.0, abs=0.02)


def test_forced_injection_reads_5_na():
    inj = {"min": np.full_like(T, 5e-9), "mip": np.zeros_like(T)}
    assert run({"a": wave()}, inject=inj)["inject_na"] == pytest.approx(5.0, rel=1e-9)
    # the injectors add, whatever their signs (a pfet's drain current reads negative)
    inj = {"min": np.full_like(T, 3e-9), "mip": np.full_like(T, -2e-9)}
    assert run({"a": wave()}, inject=inj)["inject_na"] == pytest.approx(5.0, rel=1e-9)


def test_injection_worst_of_the_two_settled_stretches():
    for late in (True, False):
        i = np.zeros_like(T)
        k = ((T > start.T_CODE_LO - 0.5e-6) & (T <= start.T_CODE_LO) if late
             else (T > start.T_PD_RISE - 0.5e-6) & (T <= start.T_PD_RISE))
        i[k] = 7e-9
        f = run({"a": wave()}, inject={"min": i, "mip": np.zeros_like(T)})
        assert f["inject_na"] == pytest.approx(7.0, rel=1e-9)


def test_injection_while_waking_is_not_the_settled_figure():
    i = np.zeros_like(T)
    i[(T >= start.T_PD_FALL) & (T < start.T_PD_FALL + 1e-6)] = 12e-6
    f = run({"a": wave()}, inject={"min": i, "mip": np.zeros_like(T)})
    assert f["inject_na"] == 0.0
    assert f["inject_on_ua"] == pytest.approx(12.0, rel=1e-9)


# ------------------------------------------------------------------ faults: no figure

def test_dead_after_pd_gives_no_figure():
    with pytest.raises(MeasureError, match="after the wake"):
        run({"a": wave(), "b": wave(final_wake=0.0)})


def test_wake_to_a_low_state_gives_no_figure():
    with pytest.raises(MeasureError, match="after the wake"):
        run({"a": wave(final_wake=0.9 * I_OP)})


def test_failed_ramp_gives_no_figure():
    y = wave()
    y[(T >= start.T_RAMP_END) & (T < start.T_PD_RISE)] = 0.38e-6
    with pytest.raises(MeasureError, match="after the ramp"):
        run({"a": y})


def test_dead_operating_point_gives_no_figure():
    y = np.full_like(T, 0.38e-6)
    y[(T >= start.T_PD_RISE) & (T < start.T_PD_FALL)] = 0.0
    with pytest.raises(MeasureError, match="does not conduct"):
        run({"a": y}, op={"a": 0.38e-6})
    with pytest.raises(MeasureError, match="does not conduct"):
        run({"a": wave(i_op=2.5e-6)}, op={"a": 2.5e-6})  # exactly half is not above half


def test_code_step_to_the_wrong_current_gives_no_figure():
    with pytest.raises(MeasureError, match="after the code step"):
        run({"a": wave(i_hi=0.9 * I_HI)})


def test_trim_pins_that_do_not_reach_the_macro_give_no_figure():
    # code 0 and code 15 the same current: the step did not happen
    with pytest.raises(MeasureError, match="do not reach"):
        run({"a": wave(i_lo=I_HI)})


def test_pd_that_does_not_turn_off_gives_no_figure():
    with pytest.raises(MeasureError, match="PD did not turn it off"):
        run({"a": wave(pd_level=0.5 * I_OP)})


def test_unsettled_at_the_end_gives_no_figure():
    y = wave()
    y[-1] = 1.1 * I_HI
    with pytest.raises(MeasureError, match="after the code step"):
        run({"a": y})


def test_mismatched_names_and_short_records_fail():
    with pytest.raises(MeasureError, match="different outputs"):
        run({"a": wave()}, op={"b": I_OP})
    with pytest.raises(MeasureError, match="different outputs"):
        run({"a": wave()}, op15={"b": I_HI})
    with pytest.raises(MeasureError, match="no injector"):
        run({"a": wave()}, inject={})
    with pytest.raises(MeasureError, match="covers"):
        start.figures({"a": I_OP}, {"a": I_HI}, T[T < 150e-6], {"a": wave()[T < 150e-6]},
                      {"min": np.zeros(np.count_nonzero(T < 150e-6))})


# ------------------------------------------------------------------ files and probe

def write_run(folder: Path, outputs: dict, inject: dict, op: dict, op15: dict | None = None,
              st=None, nodes=None):
    nodes = ["v(pd)", start.VDD_NODE, start.ST_NODE] if nodes is None else nodes
    cols = {"outputs": list(outputs), "nodes": nodes, "probe": list(inject),
            "injector": list(inject)}
    (folder / "start.json").write_text(json.dumps(cols))
    (folder / "start.op.txt").write_text("".join(f"{k} = {v:.6e}\n" for k, v in op.items()))
    op15 = {k: v * I_HI / I_OP for k, v in op.items()} if op15 is None else op15
    (folder / "start.op15.txt").write_text("".join(f"{k} = {v:.6e}\n" for k, v in op15.items()))
    levels = {"v(pd)": np.zeros_like(T), start.VDD_NODE: np.full_like(T, 1.8),
              start.ST_NODE: np.zeros_like(T) if st is None else st}
    vecs = list(outputs.values()) + [levels[n] for n in nodes] + list(inject.values())
    tab = np.column_stack([c for v in vecs for c in (T, v)])
    np.savetxt(folder / "start.tran.txt", tab, fmt="%.10e")


def test_post_reads_the_run_folder(tmp_path):
    st = np.zeros_like(T)
    st[np.argmin(np.abs(T - start.T_PD_FALL - 20e-9))] = -0.35
    sink = spike(wave(settle_wake=3e-6), start.T_PD_FALL + 0.5e-6, 2.0 * I_OP)
    write_run(tmp_path, {"i(vms0)": sink, "i(vmr0)": -wave(settle_code=2e-6)},
              {"@m.a[id]": np.full_like(T, 5e-9)}, {"i(vms0)": I_OP, "i(vmr0)": -I_OP}, st=st)
    f = start.post(tmp_path)
    assert f["wake_us"] == pytest.approx(3.0, abs=0.02)
    assert f["code_us"] == pytest.approx(2.0, abs=0.02)
    assert f["inject_na"] == pytest.approx(5.0, rel=1e-6)
    assert f["wake_peak"] == pytest.approx(2.0, rel=1e-6)
    assert f["peak"] == pytest.approx(2.0, rel=1e-6)
    assert f["st_mv"] == pytest.approx(350.0, rel=1e-6)


def test_post_without_the_start_up_node_fails(tmp_path):
    write_run(tmp_path, {"i(vms0)": wave()}, {"@m.a[id]": np.zeros_like(T)}, {"i(vms0)": I_OP},
              nodes=["v(pd)", start.VDD_NODE])
    with pytest.raises(MeasureError, match="no node v\\(xdut.xstart.st\\)"):
        start.post(tmp_path)


def test_post_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        start.post(tmp_path)
    write_run(tmp_path, {"i(vms0)": wave()}, {"@m.a[id]": np.zeros_like(T)}, {"i(vms0)": I_OP})
    (tmp_path / "start.op.txt").write_text("i(vms0) = garbage\n")
    with pytest.raises(MeasureError):
        start.post(tmp_path)
    write_run(tmp_path, {"i(vms0)": wave()}, {"@m.a[id]": np.zeros_like(T)}, {"i(vms1)": I_OP})
    with pytest.raises(MeasureError, match="no i\\(vms0\\)"):
        start.post(tmp_path)
    write_run(tmp_path, {"i(vms0)": wave()}, {"@m.a[id]": np.zeros_like(T)}, {"i(vms0)": I_OP},
              {"i(vms1)": I_HI})
    with pytest.raises(MeasureError, match="op15.txt has no i\\(vms0\\)"):
        start.post(tmp_path)
    write_run(tmp_path, {"i(vms0)": wave()}, {"@m.a[id]": np.zeros_like(T)}, {"i(vms0)": I_OP})
    lines = (tmp_path / "start.tran.txt").read_text().splitlines()
    (tmp_path / "start.tran.txt").write_text("\n".join(lines[:-1] + ["1 2 3"]) + "\n")
    with pytest.raises(MeasureError):
        start.post(tmp_path)


def test_main_without_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert start.main(["start.py"]) == 1
    assert "start: no figure" in capsys.readouterr().out


def cells_file(tmp_path, replace=None):
    text = []
    for c in CELLS:
        path = (replace or {}).get(c, ROOT / "ip" / f"{c}.spice")
        text.append(Path(path).read_text())
    out = tmp_path / "cells.spice"
    out.write_text("\n".join(text))
    return out


def test_probe_finds_the_three_injectors(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cols = start.write_probe(ROOT, cells_file(tmp_path))
    assert cols["injector_paths"] == ["xdut.xstart.xmin", "xdut.xstart.xmip", "xdut.xstart.xmik"]
    assert start.ST_NODE in cols["nodes"] and start.VDD_NODE in cols["nodes"]
    assert cols["st_node"] == start.ST_NODE
    assert (tmp_path / "start.vars.ngs").read_text().startswith(
        "*ng_script\nset stnode = xdut.xstart.st\nset probe = ( @m.")


def test_probe_on_the_flat_macro_takes_the_extracted_node(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cols = start.write_probe(ROOT, flat_macro(tmp_path / "cells.spice"))
    assert cols["st_node"] == "v(xdut.xstart_st)" and cols["nodes"][-1] == "v(xdut.xstart_st)"
    assert len(cols["injector"]) == 3
    assert "set stnode = xdut.xstart_st\n" in (tmp_path / "start.vars.ngs").read_text()


def test_probe_refuses_a_start_up_without_mip(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = cells_file(tmp_path, {"kb_startup": CASES / "kb_startup_no_mip.spice"})
    with pytest.raises(MeasureError, match="no nb injector"):
        start.write_probe(ROOT, cells)


# ------------------------------------------------------------------ pulse and peaks

def test_pulse_reads_its_own_settling():
    f = run({"a": wave(settle_wake=3e-6, settle_pulse=2e-6)})
    assert f["pulse_us"] == pytest.approx(2.0, abs=0.02)
    assert f["wake_us"] == pytest.approx(3.0, abs=0.02)  # wake and pulse not swapped


def test_pulse_worst_output_in_both_orders():
    slow, fast = wave(settle_pulse=4e-6), wave(settle_pulse=1e-6)
    assert run({"a": slow, "b": fast})["pulse_us"] == pytest.approx(4.0, abs=0.02)
    assert run({"a": fast, "b": slow})["pulse_us"] == pytest.approx(4.0, abs=0.02)


def test_settled_outputs_peak_at_one():
    f = run({"a": wave(), "b": -wave()}, op={"a": I_OP, "b": -I_OP})
    for key in ("ramp_peak", "wake_peak", "pulse_peak", "peak"):
        assert f[key] == pytest.approx(1.0, rel=1e-12)


def test_each_peak_reads_its_own_event():
    y = wave()
    y = spike(y, start.T_RAMP_END + 1e-6, 1.5 * I_OP)
    y = spike(y, start.T_PD_FALL + 0.5e-6, 2.0 * I_OP)
    y = spike(y, start.T_PULSE_FALL + 0.5e-6, 1.3 * I_OP)
    f = run({"a": y})
    assert f["ramp_peak"] == pytest.approx(1.5, rel=1e-9)
    assert f["wake_peak"] == pytest.approx(2.0, rel=1e-9)
    assert f["pulse_peak"] == pytest.approx(1.3, rel=1e-9)
    assert f["peak"] == pytest.approx(2.0, rel=1e-9)


def test_peak_is_over_the_final_not_the_operating_point():
    # final 1 % above the operating point: the ratio is to the final
    y = spike(wave(final_wake=1.01 * I_OP), start.T_PD_FALL + 0.5e-6, 2.02 * I_OP)
    assert run({"a": y})["wake_peak"] == pytest.approx(2.0, rel=1e-9)


def test_peak_of_a_source_reads_its_magnitude():
    y = -spike(wave(), start.T_PD_FALL + 0.5e-6, 1.6 * I_OP)
    f = run({"a": y}, op={"a": -I_OP})
    assert f["wake_peak"] == pytest.approx(1.6, rel=1e-9)


def test_ramp_peak_skips_the_uic_step_only():
    y = wave()
    y[0] = 288e-6 / 5e-6 * I_OP
    assert run({"a": y})["ramp_peak"] == pytest.approx(1.0, rel=1e-12)
    y = spike(y, 0.1e-6, 3.0 * I_OP)
    assert run({"a": y})["ramp_peak"] == pytest.approx(3.0, rel=1e-9)


def test_a_glitch_during_the_pulse_counts_for_the_pulse():
    y = spike(wave(), start.T_PULSE + 50e-9, 1.4 * I_OP, width=50e-9)
    f = run({"a": y})
    assert f["pulse_peak"] == pytest.approx(1.4, rel=1e-9)
    assert f["wake_peak"] == pytest.approx(1.0, rel=1e-12)


def test_peaks_worst_output_in_both_orders():
    for t0, key in ((start.T_RAMP_END + 1e-6, "ramp_peak"), (start.T_PD_FALL + 0.5e-6, "wake_peak"),
                    (start.T_PULSE_FALL + 0.5e-6, "pulse_peak")):
        high, low = spike(wave(), t0, 1.8 * I_OP), spike(wave(), t0, 1.2 * I_OP)
        assert run({"a": high, "b": low})[key] == pytest.approx(1.8, rel=1e-9)
        assert run({"a": low, "b": high})[key] == pytest.approx(1.8, rel=1e-9)
    ramp = spike(wave(), start.T_RAMP_END + 1e-6, 1.7 * I_OP)
    pulse = spike(wave(), start.T_PULSE_FALL + 0.5e-6, 1.4 * I_OP)
    assert run({"a": ramp, "b": pulse})["peak"] == pytest.approx(1.7, rel=1e-9)
    assert run({"a": pulse, "b": ramp})["peak"] == pytest.approx(1.7, rel=1e-9)


def test_no_return_after_the_pulse_gives_no_figure():
    with pytest.raises(MeasureError, match="after the pulse"):
        run({"a": wave(), "b": wave(final_pulse=0.0)})


def test_peak_ratio_of_a_dead_final_fails():
    with pytest.raises(MeasureError, match="no peak ratio"):
        start.peak_ratio(T, wave(), start.T_PD_FALL, start.T_PULSE, 0.0)


# ------------------------------------------------------------------ start-up node excursion

def test_excursion_below_vss_reads_its_depth():
    v = np.zeros_like(T)
    v[T > start.T_PD_FALL] = 1.5
    v[(T > start.T_PD_FALL) & (T < start.T_PD_FALL + 20e-9)] = -0.35
    assert start.excursion_mv(T, v, np.full_like(T, 1.8)) == pytest.approx(350.0, rel=1e-9)


def test_excursion_above_the_rail_follows_the_rail():
    rail = np.minimum(T / start.T_RAMP_END, 1.0) * 1.8
    v = rail.copy()
    k = np.argmin(np.abs(T - 5e-6))
    v[k] = rail[k] + 0.1         # 0.1 V over the ramping rail, below its final 1.8 V
    assert start.excursion_mv(T, v, rail) == pytest.approx(100.0, rel=1e-6)


def test_excursion_worst_side_in_both_orders():
    rail = np.full_like(T, 1.8)
    for low, high, want in ((-0.05, 1.92, 120.0), (-0.12, 1.85, 120.0)):
        v = np.zeros_like(T)
        v[10] = low
        v[20] = high
        assert start.excursion_mv(T, v, rail) == pytest.approx(want, rel=1e-6)


def test_node_inside_the_rails_reads_zero():
    v = np.full_like(T, 0.9)
    assert start.excursion_mv(T, v, np.full_like(T, 1.8)) == 0.0


def test_excursion_of_a_bad_record_fails():
    with pytest.raises(MeasureError, match="samples"):
        start.excursion_mv(T, np.zeros(5), np.full_like(T, 1.8))
    v = np.zeros_like(T)
    v[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        start.excursion_mv(T, v, np.full_like(T, 1.8))


def startup_without(tmp_path, prefix):
    """ip/kb_startup.spice less its lines that start with prefix."""
    lines = (ROOT / "ip" / "kb_startup.spice").read_text().splitlines(keepends=True)
    kept = [ln for ln in lines if not ln.startswith(prefix)]
    assert len(kept) < len(lines)
    out = tmp_path / "kb_startup_cut.spice"
    out.write_text("".join(kept))
    return out


def test_probe_refuses_a_start_up_without_mik(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = cells_file(tmp_path, {"kb_startup": startup_without(tmp_path, "XMIK ")})
    with pytest.raises(MeasureError, match="no vkp injector"):
        start.write_probe(ROOT, cells)


def test_probe_takes_the_start_up_node_at_mik_gate(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = (ROOT / "ip" / "kb_startup.spice").read_text()
    renamed = tmp_path / "kb_startup_renamed.spice"
    renamed.write_text(re.sub(r"\bst\b", "sx", text))
    cols = start.write_probe(ROOT, cells_file(tmp_path, {"kb_startup": renamed}))
    assert cols["st_node"] == "v(xdut.xstart.sx)"
    # MIK's gate on a net outside the start-up: no injector of vkp
    moved = tmp_path / "kb_startup_moved.spice"
    moved.write_text(re.sub(r"^(XMIK vkp) st ", r"\1 pdn ", text, flags=re.M))
    with pytest.raises(MeasureError, match="no vkp injector"):
        start.write_probe(ROOT, cells_file(tmp_path, {"kb_startup": moved}))
