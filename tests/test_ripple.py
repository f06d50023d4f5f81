# ============================================================================
# test_ripple.py  Known answers for benches/ripple.py
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from kbias.measure import MeasureError

ripple = load("ripple")
CASES = Path(__file__).parent / "cases"
F = np.logspace(4, 7, 61)
N = 12


# each bias net's ripple at 1 MHz, growing as f, in quadrature with the supply
NETS = {"nb": 1e-3, "pb": 2e-3, "nbs": 3e-3, "vkn": 4e-3, "pbs": 5e-3, "vkp": 6e-3}


def write_run(tmp: Path, amp=None, idc=5e-6, iref=5e-6, pins=0.9, c_snk=0.0, v_pin=0.05, f=F,
              nets=NETS, vdd=0.05, pin_move=0.05):
    """An operating point, the ripple's AC table, the pins' run and the bias nets.

    amp[k](f): output k's current apart from its pin's capacitance, as a fraction of its DC current
    (complex allowed). The pins' run moves every pin by pin_move with the supply quiet.
    """
    op = [1.8]
    for k in range(N):
        op += [pins if np.isscalar(pins) else pins[k], -idc if k < 8 else idc]
    np.savetxt(tmp / "ripple_op.txt", np.array([op]))
    np.savetxt(tmp / "ripple_ref.txt", np.array([[1.8, iref]]))
    cols = [f]
    for k in range(N):
        a = amp[k](f) if amp else 0.001 * np.ones_like(f)
        v = v_pin * np.ones_like(f) + 0j
        i = a * idc + 0j
        if k < 8:
            i = i + 1j * 2 * math.pi * f * c_snk * v
        cols += [v.real, v.imag, i.real, i.imag]
    np.savetxt(tmp / "ripple_ac.txt", np.column_stack(cols))
    cols = [f]
    for k in range(N):
        v = pin_move * np.ones_like(f) + 0j
        i = 1j * 2 * math.pi * f * (c_snk if k < 8 else 0.0) * v
        cols += [v.real, v.imag, i.real, i.imag]
    np.savetxt(tmp / "ripple_pin.txt", np.column_stack(cols))
    cols = [f, vdd * np.ones_like(f), np.zeros_like(f)]
    for net, x in nets.items():
        w = 1j * x * f / 1e6 + (vdd if net in ("pb", "pbs", "vkp") else 0.0)
        cols += [w.real, w.imag]
    np.savetxt(tmp / "ripple_bias.txt", np.column_stack(cols))
    (tmp / "cells.spice").write_text((CASES / "macro_pins12.spice").read_text())


def flat(x):
    return lambda f: x * np.ones_like(f)


def peak(x, at):
    return lambda f: np.where(np.isclose(f, at), x, 0.002)


def test_known_answer_and_worst_frequency(tmp_path):
    amp = [flat(0.004)] * N
    amp[3] = peak(0.02, 1e6)        # isnk3: 2% at 1 MHz
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    assert f["worst_pct"] == pytest.approx(2.0, rel=1e-9)
    assert f["worst_out"] == 3
    assert f["worst_mhz"] == pytest.approx(1.0, rel=1e-9)
    assert f["isrc0_pct"] == pytest.approx(0.4, rel=1e-9)


def test_worst_in_both_orders(tmp_path):
    amp = [flat(0.004)] * N
    amp[2], amp[10] = peak(0.02, 1e7), peak(0.025, 1e5)
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    assert (f["worst_out"], f["worst_pct"], f["worst_mhz"]) == (10, pytest.approx(2.5), pytest.approx(0.1))
    amp[2], amp[10] = peak(0.025, 1e5), peak(0.02, 1e7)
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    assert (f["worst_out"], f["worst_pct"], f["worst_mhz"]) == (2, pytest.approx(2.5), pytest.approx(0.1))


def test_pin_capacitance_reading(tmp_path):
    # 15 fF on a sink pin that moves by 50 mV: 47 nA at 10 MHz, 0.94% of 5 uA
    write_run(tmp_path, [flat(0.0)] * N, c_snk=15e-15)
    f = ripple.figures(tmp_path)
    assert f["csnk_ff"] == pytest.approx(15.0, rel=1e-6)
    assert f["worst_pct"] == pytest.approx(2 * math.pi * 1e7 * 15e-15 * 0.05 / 5e-6 * 100, rel=1e-6)
    assert f["worst_mhz"] == pytest.approx(10.0)


def test_refuses_no_conduction_and_pins_off_0v9(tmp_path):
    write_run(tmp_path, iref=1e-6)
    with pytest.raises(MeasureError, match="does not conduct"):
        ripple.figures(tmp_path)
    write_run(tmp_path, idc=2e-6)
    with pytest.raises(MeasureError, match="not conducting"):
        ripple.figures(tmp_path)
    pins = [0.9] * N
    pins[7] = 0.905
    write_run(tmp_path, pins=pins)
    with pytest.raises(MeasureError, match="isnk7"):
        ripple.figures(tmp_path)


def test_refuses_a_short_frequency_range(tmp_path):
    write_run(tmp_path, f=np.logspace(4, 6, 41))
    with pytest.raises(MeasureError, match="Hz"):
        ripple.figures(tmp_path)


def test_trim_puts_each_pin_on_its_rail(tmp_path):
    rail = np.arange(-0.4, 1.0 + 1e-9, 0.1)
    # sink pin k = rail + 0.65 + 0.01 k  -> pin at 0.9 V at rail 0.25 - 0.01 k
    snk = np.column_stack([rail] + [rail + 0.65 + 0.01 * k for k in range(8)])
    xs = ripple.rails_at_edge(snk, 8)
    assert xs == pytest.approx([0.25 - 0.01 * k for k in range(8)], abs=1e-12)
    text = ripple.trim_script(xs, [0.2, 0.3, 0.25, 0.25])
    lines = dict(ln.split(" dc = ") for ln in text.splitlines()[1:])
    assert float(lines["alter vrs"]) == pytest.approx(0.215)
    assert float(lines["alter vms0"]) == pytest.approx(-0.035)   # rails - rs0 = mean - x0
    assert float(lines["alter vms7"]) == pytest.approx(0.035)
    assert float(lines["alter vrr"]) == pytest.approx(0.25)
    assert float(lines["alter vmr0"]) == pytest.approx(-0.05)    # rr0 - railr = x0 - mean
    assert float(lines["alter vmr1"]) == pytest.approx(0.05)
    with pytest.raises(MeasureError, match="bracket"):
        ripple.rails_at_edge(np.column_stack([rail] + [rail + 2.0] * 8), 8)


def test_trim_reads_the_ramp_tables(tmp_path):
    # time, rail, pins: sink pin k at 0.9 V on rail 0.25 - 0.01 k, source pin k on rail 0.2 + 0.02 k
    time = np.linspace(40e-6, 1.44e-3, 71)
    rs, rr = np.linspace(-0.4, 1.0, 71), np.linspace(-0.3, 0.8, 71)
    snk = np.column_stack([time, rs] + [rs + 0.65 + 0.01 * k for k in range(8)])
    src = np.column_stack([time, rr] + [rr + 0.7 - 0.02 * k for k in range(4)])
    np.savetxt(tmp_path / "ripple_snk.txt", snk)
    np.savetxt(tmp_path / "ripple_src.txt", src)
    ripple.trim(tmp_path)
    trim = dict(ln.split(" dc = ") for ln in (tmp_path / "ripple_trim.ngs").read_text().splitlines()[1:])
    assert float(trim["alter vrs"]) == pytest.approx(0.215)
    assert float(trim["alter vms7"]) == pytest.approx(0.035)
    assert float(trim["alter vrr"]) == pytest.approx(0.23)
    assert float(trim["alter vmr3"]) == pytest.approx(0.03)
    hold = (tmp_path / "ripple_hold.ngs").read_text().splitlines()
    assert hold[1] == "alter @vrs[pwl] = [ 0 0 1e-05 0.215 ]"
    assert hold[2] == "alter @vrr[pwl] = [ 0 0 1e-05 0.23 ]"
    assert "alter vms7 dc = 0.035" in hold and "alter vmr3 dc = 0.03" in hold
    assert not any(ln.startswith(("alter vrs", "alter vrr")) for ln in hold)
    # a table without its time column is refused
    np.savetxt(tmp_path / "ripple_snk.txt", snk[:, 1:])
    with pytest.raises(MeasureError, match="columns"):
        ripple.trim(tmp_path)


def test_missing_and_garbled_input(tmp_path, capsys, monkeypatch):
    with pytest.raises(MeasureError, match="no such file"):
        ripple.figures(tmp_path)
    write_run(tmp_path)
    (tmp_path / "ripple_ac.txt").write_text((CASES / "table_nan.txt").read_text())
    with pytest.raises(MeasureError):
        ripple.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["ripple.py"]) == 1
    assert ripple.main(["ripple.py", "trim"]) == 1
    assert ripple.main(["ripple.py", "point"]) == 2
    out = capsys.readouterr().out
    assert "no figure" in out and "worst_pct" not in out
    assert not (tmp_path / "ripple_trim.ngs").exists()


def test_wiring_capacitance_of_every_pin(tmp_path):
    write_run(tmp_path)
    f = ripple.figures(tmp_path)
    assert f["isnk0_wire_ff"] == pytest.approx(4.0)                 # 1 fF to isnk1, 3 fF to vss
    assert f["isnk1_wire_ff"] == pytest.approx(1.0)
    assert f["isnk5_wire_ff"] == pytest.approx(4.5)
    assert f["isnk7_wire_ff"] == pytest.approx(2.0)
    assert f["isrc2_wire_ff"] == pytest.approx(5.5)
    assert f["isrc0_wire_ff"] == pytest.approx(0.25)
    assert f["isrc3_wire_ff"] == 0.0
    assert f["wire_ff"] == pytest.approx(5.5)                       # the largest pin, a source here
    text = (CASES / "macro_pins12.spice").read_text().replace("C4 isrc2 vdd 5.5f", "C4 isrc2 vdd 0.5f")
    (tmp_path / "cells.spice").write_text(text)
    assert ripple.figures(tmp_path)["wire_ff"] == pytest.approx(4.5)   # then a sink
    (tmp_path / "cells.spice").write_text(text.replace(" isrc3 trim0", " trim0"))
    with pytest.raises(MeasureError, match="no net isrc3"):          # a macro without all twelve pins
        ripple.figures(tmp_path)
    (tmp_path / "cells.spice").write_text((CASES / "core_pins8.spice").read_text())
    with pytest.raises(MeasureError, match="no subckt 'kunzite_bias'"):  # the core alone
        ripple.figures(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such netlist"):
        ripple.figures(tmp_path)


# ------------------------------------------------------------------ the ripple's parts

def test_parts_known_answer(tmp_path):
    # isnk3: 10 fF on a pin that moves by 50 mV (0.628 % at 10 MHz) and an internal 1 % in phase with
    # it, 1.628 % in all; a swapped sign gives an internal 2.26 %, a doubled admittance 0.37 %
    c = 10e-15
    amp = [flat(0.002)] * N
    amp[3] = lambda f: np.where(np.isclose(f, 1e7), 0.01j, 0.002)
    amp[9] = peak(0.015, 1e6)
    write_run(tmp_path, amp, c_snk=c)
    f = ripple.figures(tmp_path)
    pin = 2 * math.pi * 1e7 * c * 0.05 / 5e-6 * 100
    assert (f["snk_out"], f["snk_mhz"]) == (3, pytest.approx(10.0))
    assert f["isnk3_pct"] == pytest.approx(pin + 1.0, rel=1e-6)
    assert f["snk_pin_pct"] == pytest.approx(pin, rel=1e-6)
    assert f["snk_int_pct"] == pytest.approx(1.0, rel=1e-6)
    assert (f["src_out"], f["src_mhz"]) == (9, pytest.approx(1.0))
    assert f["src_pin_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["src_int_pct"] == pytest.approx(1.5, rel=1e-6)


def test_bias_nets_against_their_own_rails(tmp_path):
    # at 10 MHz each net is ten times its 1 MHz ripple; PMOS gate nets ride on the 50 mV of vdd
    amp = [flat(0.002)] * N
    amp[5], amp[11] = peak(0.02, 1e7), peak(0.02, 1e6)
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    for net, x in NETS.items():
        assert f[f"snk_{net}_mv"] == pytest.approx(x * 10 * 1e3, rel=1e-6), net
        assert f[f"src_{net}_mv"] == pytest.approx(x * 1e3, rel=1e-6), net


def test_parts_follow_the_worst_in_both_orders(tmp_path):
    amp = [flat(0.002)] * N
    amp[1], amp[6] = peak(0.012, 1e5), peak(0.018, 1e6)
    amp[8], amp[10] = peak(0.011, 1e7), peak(0.016, 1e5)
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    assert (f["snk_out"], f["snk_mhz"], f["snk_int_pct"]) == (6, pytest.approx(1.0), pytest.approx(1.8))
    assert (f["src_out"], f["src_mhz"], f["src_int_pct"]) == (10, pytest.approx(0.1), pytest.approx(1.6))
    assert f["snk_vkn_mv"] == pytest.approx(4.0) and f["src_vkn_mv"] == pytest.approx(0.4)
    amp[1], amp[6] = peak(0.018, 1e6), peak(0.012, 1e5)
    amp[8], amp[10] = peak(0.016, 1e5), peak(0.011, 1e7)
    write_run(tmp_path, amp)
    f = ripple.figures(tmp_path)
    assert (f["snk_out"], f["snk_mhz"], f["snk_int_pct"]) == (1, pytest.approx(1.0), pytest.approx(1.8))
    assert (f["src_out"], f["src_mhz"], f["src_int_pct"]) == (8, pytest.approx(0.1), pytest.approx(1.6))


def test_parts_refuse_missing_and_garbled_runs(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ripple_pin.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        ripple.figures(tmp_path)
    write_run(tmp_path)
    (tmp_path / "ripple_bias.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        ripple.figures(tmp_path)
    write_run(tmp_path, pin_move=0.0)                              # pins' run without its ripple
    with pytest.raises(MeasureError, match="pins' run"):
        ripple.figures(tmp_path)
    write_run(tmp_path, vdd=0.025)                                 # bias nets from another run
    with pytest.raises(MeasureError, match="supply ripple"):
        ripple.figures(tmp_path)
    write_run(tmp_path)
    bias = np.loadtxt(tmp_path / "ripple_bias.txt")
    np.savetxt(tmp_path / "ripple_bias.txt", bias[:, :-2])         # one net short
    with pytest.raises(MeasureError, match="columns"):
        ripple.figures(tmp_path)
    np.savetxt(tmp_path / "ripple_bias.txt", bias[:-1])            # one frequency short
    with pytest.raises(MeasureError, match="frequencies"):
        ripple.figures(tmp_path)
    write_run(tmp_path)
    (tmp_path / "ripple_pin.txt").write_text((CASES / "table_nan.txt").read_text())
    with pytest.raises(MeasureError):
        ripple.figures(tmp_path)
