# ============================================================================
# test_tempsweep.py  Known answers for kbias.tempsweep and the temp bench
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from flatmacro import CELLS, ROOT, flat_macro
from kbias.measure import MeasureError
from kbias.tempsweep import (COLUMNS, OUTPUTS, TEMPS, figures, point_currents, read_sweep, read_trim,
                             spread_pct, stepping_notes, tempco_ppm, trim_script, write_table)

temp = load("temp")


def op_row(pins=0.9, amps=5e-6):
    row = [1.8]
    for k in range(len(OUTPUTS)):
        row += [pins if np.isscalar(pins) else pins[k], amps if np.isscalar(amps) else amps[k]]
    return np.array([row])


def sweep_rows(slope=0.01, base=5.0, out_slope=None, failed=()):
    """Every output at base * (1 + slope (T - 27)) uA; out_slope {k: slope} for single outputs."""
    rows = []
    for t in TEMPS:
        if t in failed:
            rows.append({"temp_c": t, "status": "fail", "note": "did not converge"})
            continue
        row = {"temp_c": t, "status": "pass", "note": "", "iref_ua": base * (1 + slope * (t - 27)),
               "pin_mv": 0.01, "stepping": 0}
        for k, name in enumerate(OUTPUTS):
            s = (out_slope or {}).get(k, slope)
            row[f"{name}_ua"] = base * (1 + s * (t - 27))
        rows.append(row)
    return rows


# ---------------------------------------------------------------- figures

def test_known_answer():
    f = figures(sweep_rows(slope=0.002))
    assert f["isnk0_27c_ua"] == pytest.approx(5.0)
    assert f["isnk0_m20c_ua"] == pytest.approx(5.0 * (1 - 0.002 * 47))
    assert f["isrc0_85c_ua"] == pytest.approx(5.0 * (1 + 0.002 * 58))
    assert f["snk_tc_ppm"] == pytest.approx(2000.0)
    assert f["src_spread_pct"] == pytest.approx(0.2 * 105)
    assert f["iref_tc_ppm"] == pytest.approx(2000.0)
    assert f["points"] == 12 and f["stepping"] == 0


def test_falling_current_gives_negative_tempco():
    f = figures(sweep_rows(slope=-0.001))
    assert f["snk_tc_ppm"] == pytest.approx(-1000.0)
    assert f["snk_spread_pct"] == pytest.approx(10.5)


def test_worst_spread_in_both_orders():
    f = figures(sweep_rows(slope=0.001, out_slope={2: 0.003, 10: 0.002}))
    assert f["spread_out"] == 2 and f["spread_pct"] == pytest.approx(31.5)
    f = figures(sweep_rows(slope=0.001, out_slope={2: 0.002, 10: 0.003}))
    assert f["spread_out"] == 10 and f["spread_pct"] == pytest.approx(31.5)


def test_spread_and_tempco_helpers():
    t = np.array([-20.0, 27.0, 85.0])
    assert spread_pct(t, np.array([4.0, 5.0, 6.0])) == pytest.approx(40.0)
    assert tempco_ppm(t, np.array([6.0, 5.0, 4.0])) == pytest.approx(-2e6 / (5 * 105))
    with pytest.raises(MeasureError):
        spread_pct(np.array([-20.0, 85.0]), np.array([4.0, 6.0]))
    with pytest.raises(MeasureError):
        tempco_ppm(np.array([85.0, -20.0, 27.0]), np.array([6.0, 4.0, 5.0]))


def test_failed_point_gives_no_figure():
    with pytest.raises(MeasureError, match="failed points at 45"):
        figures(sweep_rows(failed=(45,)))


def test_missing_end_point_gives_no_figure():
    with pytest.raises(MeasureError):
        figures([r for r in sweep_rows() if r["temp_c"] != 85])


# ---------------------------------------------------------------- table

def test_table_round_trip(tmp_path):
    path = tmp_path / "temp_sweep.csv"
    write_table(path, sweep_rows(slope=0.002, failed=(0,)))
    rows = read_sweep(path)
    assert [r["temp_c"] for r in rows] == list(TEMPS)
    assert rows[2]["status"] == "fail" and rows[2]["note"] == "did not converge"
    assert rows[0]["isrc3_ua"] == pytest.approx(5.0 * (1 - 0.002 * 47))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_sweep(tmp_path / "none.csv")
    path = tmp_path / "temp_sweep.csv"
    write_table(path, sweep_rows())
    good = path.read_text().splitlines()
    cases = {
        "header": [good[0].replace("iref_ua", "iref")] + good[1:],
        "text": [good[0], good[1].replace("5", "x", 1)] + good[2:],
        "nan": [good[0], ",".join(good[1].split(",")[:2] + ["nan"] + good[1].split(",")[3:])] + good[2:],
        "ragged": [good[0], good[1] + ",1"] + good[2:],
        "status": [good[0], good[1].replace(",pass,", ",maybe,")] + good[2:],
        "order": [good[0], good[2], good[1]] + good[3:],
        "empty": [good[0]],
    }
    for lines in cases.values():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            read_sweep(path)


# ---------------------------------------------------------------- one point

def test_point_currents_and_pin_error():
    pins = [0.9] * len(OUTPUTS)
    pins[5] = 0.9003
    amps, pin = point_currents(op_row(pins=pins, amps=np.linspace(4.9e-6, 5.1e-6, 12)), 5e-6)
    assert amps[0] == pytest.approx(4.9e-6) and amps[-1] == pytest.approx(5.1e-6)
    assert pin == pytest.approx(0.3e-3)


def test_point_fails_off_pin_wrong_sign_or_dead():
    pins = [0.9] * len(OUTPUTS)
    pins[11] = 0.9006
    with pytest.raises(MeasureError, match="isrc3"):
        point_currents(op_row(pins=pins), 5e-6)
    amps = [5e-6] * len(OUTPUTS)
    amps[3] = -5e-6
    with pytest.raises(MeasureError, match="isnk3"):
        point_currents(op_row(amps=amps), 5e-6)
    with pytest.raises(MeasureError, match="reference"):
        point_currents(op_row(), 1e-7)
    with pytest.raises(MeasureError):
        point_currents(op_row()[:, :-1], 5e-6)


def test_trim_moves_each_rail_by_its_error():
    pins = [0.9] * len(OUTPUTS)
    pins[0], pins[8] = 0.95, 0.88
    first = read_trim(trim_script(op_row(pins=pins)))
    assert first["vms0"] == pytest.approx(0.05) and first["vms1"] == 0
    assert first["vmr0"] == pytest.approx(0.02) and first["vmr1"] == 0
    pins[0], pins[8] = 0.901, 0.899
    second = read_trim(trim_script(op_row(pins=pins), first))
    assert second["vms0"] == pytest.approx(0.051) and second["vmr0"] == pytest.approx(0.021)


def test_trim_refuses_far_pin_and_garbled_script():
    pins = [0.9] * len(OUTPUTS)
    pins[4] = 0.5
    with pytest.raises(MeasureError, match="isnk4"):
        trim_script(op_row(pins=pins))
    good = trim_script(op_row())
    for bad in ("", good.replace("*ng_script\n", ""), good.replace("vmr3", "vmr2"),
                good.replace("dc = 0", "dc = x", 1), good + "alter vsup dc = 1\n"):
        with pytest.raises(MeasureError):
            read_trim(bad)


def test_stepping_notes_counted():
    log = "Note: Starting dynamic gmin stepping\nWarning: source stepping failed\nop done\n"
    assert stepping_notes(log) == 2
    assert stepping_notes("Doing analysis at TEMP = 27.000000\n") == 0


# ---------------------------------------------------------------- bench

def test_point_deck_sets_the_temperature_after_the_header(tmp_path):
    cells = flat_macro(tmp_path / "cells.spice")
    deck = temp.point_deck(temp.DECK.read_text(), -20, "/h/header.spice", str(cells))
    lines = deck.splitlines()
    assert lines.index(".include /h/header.spice") + 1 == lines.index(".temp -20")
    assert "$temp_ref_save" in deck and "$ROOT" not in deck and "$TEMP" not in deck
    # the whole macro extracted: its netlist alone; its blocks alone: the top level from ip/ too
    assert f".include {cells}" in lines and "kunzite_bias.spice" not in deck
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    deck = temp.point_deck(temp.DECK.read_text(), 27, "/h/header.spice", str(cells))
    assert f".include {ROOT / 'ip' / 'kunzite_bias.spice'}" in deck.splitlines()
    assert temp.folder_name(-20) == "tm20" and temp.folder_name(85) == "t85"


def test_columns_name_every_output():
    assert COLUMNS[2:14] == [f"{o}_ua" for o in OUTPUTS]
    assert Path(temp.DECK).is_file()
