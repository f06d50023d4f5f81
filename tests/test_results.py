# ============================================================================
# test_results.py  Known answers of kbias.results
# ============================================================================
"""Tests of kbias.results (the README's results table): worst figures with known answers in both
orders, the met/missed status on each side of a limit, and missing or garbled input."""
import tomllib
from pathlib import Path

import pytest

from kbias import results
from kbias.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LIMITS = tomllib.loads(results.LIMITS.read_text())


def test_worst_is_largest_for_a_maximum_least_for_a_minimum_in_both_orders():
    assert results.worst_of({"a": 1.0, "b": 2.0}, True) == ("b", 2.0)
    assert results.worst_of({"b": 2.0, "a": 1.0}, True) == ("b", 2.0)
    assert results.worst_of({"a": 1.0, "b": 2.0}, False) == ("a", 1.0)
    assert results.worst_of({"b": 2.0, "a": 1.0}, False) == ("a", 1.0)
    with pytest.raises(MeasureError):
        results.worst_of({}, True)


def test_table_known_answer():
    order, figs = results.read_figures(CASES / "results_values.csv")
    assert order == ["line", "sat_mirror", "match_sink0"]
    t = results.table(order, figs, LIMITS).splitlines()
    line = next(r for r in t if r.startswith("| line "))
    assert "| 1.5 (ss_cold) | met |" in line                 # the largest, under 2 %
    assert "| 0.5 | 1.5 | 0.25 |" in line                    # tt, ss_cold, ff_hot in the locked order
    sat = next(r for r in t if r.startswith("| sat_mirror "))
    assert "| 45 (ff_cold) | missed |" in sat                # the least, under the 50 mV minimum
    m = next(r for r in t if r.startswith("| match_sink0 "))
    assert "| 0.012 (tt, 40 seeds) | met |" in m


GARBLED = ["row,where,value\nline,tt,abc\n",      # not a number
           "row,where,value\nline,tt,nan\n",      # not finite
           "a,b\n1,2\n",                           # no header
           "row,where,value\n"]                     # no figures


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        results.read_figures(tmp_path / "nothing.csv")
    bad = tmp_path / "bad.csv"
    for text in GARBLED:
        bad.write_text(text)
        with pytest.raises(MeasureError):
            results.read_figures(bad)
    bad.write_text("row,where,value\nno_such_row,tt,1\n")
    order, figs = results.read_figures(bad)
    with pytest.raises(MeasureError):
        results.table(order, figs, LIMITS)


def test_table_with_the_schematic_beside(tmp_path):
    order, figs = results.read_figures(CASES / "results_values.csv")
    schematic = results.read_figures(CASES / "results_schematic.csv")[1]
    t = results.table(order, figs, LIMITS, schematic).splitlines()
    assert t[0].endswith("| status | schematic worst (corner) | judged on |")
    line = next(r for r in t if r.startswith("| line "))
    assert line.endswith("| 1.5 (ss_cold) | met | 1.7 (ss_hot) | extracted |")   # each run's own worst
    sat = next(r for r in t if r.startswith("| sat_mirror "))
    assert sat.endswith("| 45 (ff_cold) | missed | 60 (ff_cold) | extracted |")  # least for a minimum
    m = next(r for r in t if r.startswith("| match_sink0 "))
    assert m.endswith("| met | | extracted |")                                  # no schematic figure
    assert results.main([str(CASES / "results_values.csv"), "--schematic",
                         str(tmp_path / "absent.csv")]) == 1
    assert results.main([str(CASES / "results_values.csv"), "--wrong", "x"]) == 2


def test_model_row_names_what_it_compares(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nmodel_fit,tt,0.2,%,schematic\nmodel_fit,ss_cold,0.45,%,schematic\n")
    order, figs = results.read_figures(values)
    t = results.table(order, figs, LIMITS, {}).splitlines()
    assert t[2].endswith("| 0.45 (ss_cold) | met | | model against extracted |")


def test_datasheet_table_known_answer(capsys):
    order, figs = results.read_figures(CASES / "results_values.csv")
    t = results.datasheet_table(order, figs, LIMITS).splitlines()
    line = next(r for r in t if r.startswith("| line "))
    assert "| <= 2 % | 1.5 % | ss_cold | met |" in line
    sat = next(r for r in t if r.startswith("| sat_mirror "))
    assert "| >= 50 mV | 45 mV | ff_cold | missed |" in sat
    assert "| tt, 40 seeds | met |" in next(r for r in t if r.startswith("| match_sink0 "))
    assert results.main([str(CASES / "results_values.csv"), "--datasheet"]) == 0
    assert capsys.readouterr().out.startswith("| row | condition |")
    assert results.main([str(CASES / "results_values.csv"), "--data"]) == 2


def test_match_table_by_corner_known_answer():
    order, figs = results.read_figures(CASES / "results_match.csv")
    t = results.match_table(order, figs, LIMITS).splitlines()
    assert t[0].startswith("| row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | worst (corner, 40 seeds)")
    # sink 0 worst at ss_cold (middle of three), source 1 worst at ff_cold (last) and over the limit
    assert t[2] == "| match_sink0 | <= 0.02 | 0.0125 | 0.0161 |  |  | 0.015 | 0.0161 (ss_cold) | met |"
    assert t[3] == "| match_src1 | <= 0.02 | 0.0102 | 0.0091 |  |  | 0.0213 | 0.0213 (ff_cold) | missed |"


def test_match_table_worst_in_both_orders():
    corners = [c["name"] for c in LIMITS["corner"]]
    a = {"m": {"tt, sigma/mean of 4 samples": 0.01, "ff_hot, sigma/mean of 4 samples": 0.02}}
    b = {"m": {"ff_hot, sigma/mean of 4 samples": 0.02, "tt, sigma/mean of 4 samples": 0.01}}
    for figs in (a, b):
        by, seeds = results.match_by_corner(figs, corners)
        assert seeds == 4 and results.worst_of(by["m"], True) == ("ff_hot", 0.02)


def test_match_table_refuses_garbled_wheres():
    corners = [c["name"] for c in LIMITS["corner"]]
    for where in ("tt", "nocorner, sigma/mean of 4 samples", "tt, sigma/mean of four samples",
                  "tt, mean of 4 samples"):
        with pytest.raises(MeasureError):
            results.match_by_corner({"m": {where: 0.01}}, corners)
    with pytest.raises(MeasureError, match="seed counts"):
        results.match_by_corner({"m": {"tt, sigma/mean of 4 samples": 0.01,
                                       "ss_cold, sigma/mean of 40 samples": 0.01}}, corners)


def test_the_projects_own_rows_join_the_locked_ones(tmp_path):
    rows = results.load_rows()
    names = [s["name"] for s in rows["spec"]]
    assert "function_tt" in names and "wake_peak" in names and "enable_kick" in names
    t = results.table(["wake_peak"], {"wake_peak": {"tt": 1.02, "ss_cold": 1.13}}, rows).splitlines()
    assert t[2] == "| wake_peak | <= 1.5 | 1.02 | 1.13 |  |  |  | 1.13 (ss_cold) | met |"
    # a row named in both files fails
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "line"\nfigure = "line.dev_pct"\nmax = 2\n')
    with pytest.raises(MeasureError, match="both"):
        results.load_rows(results.LIMITS, config)


def test_a_row_of_one_corner_is_read_there_only():
    s = {"name": "function_tt", "max": 5, "corners": ["tt"]}
    corners = ["tt", "ss_cold", "ss_hot"]
    assert results._worst_cell({"tt": 1.6, "ss_hot": 50.7, "ss_cold": 24.9}, s, corners) == (1.6, "tt")
    assert results._worst_cell({"ss_hot": 50.7, "tt": 1.6}, s, corners) == (1.6, "tt")
    with pytest.raises(MeasureError):
        results._worst_cell({"ss_hot": 50.7}, s, corners)


def test_a_mismatch_row_of_several_corners_is_read_at_tt():
    s = {"name": "match_src0", "max": 0.02, "samples": 40}
    corners = ["tt", "ss_cold"]
    fig = {"ss_cold, sigma/mean of 40 samples": 0.0157, "tt, sigma/mean of 40 samples": 0.0124}
    assert results._worst_cell(fig, s, corners) == (0.0124, "tt, 40 seeds")
    assert results._worst_cell({"sigma/mean of 40 samples": 0.011}, s, corners) == (0.011, "tt, 40 seeds")
