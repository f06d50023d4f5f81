# ============================================================================
# test_trim.py  Known answers for kbias.trim and the trim bench
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from flatmacro import CELLS, flat_macro
from kbias import trim
from kbias.measure import MeasureError

bench = load("trim")
ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(trim.N_CODES)


def law(scale=1.0):
    """6.6 uA / (1 + 0.033 c)^1.4 at code c, times scale."""
    return scale * 6.6e-6 / (1 + 0.033 * CODES) ** 1.4


def nearest(table):
    return int(np.argmin(np.abs(table - trim.I_TARGET)))


# ---------------------------------------------------------------- search

def test_search_finds_the_code_nearest_5ua():
    table = law()
    code, amps, points = trim.search(lambda c: table[c])
    assert code == nearest(table) == 7
    assert amps == table[7]
    assert [c for c, _ in points] == [8, 4, 6, 7, 7]


@pytest.mark.parametrize("scale", np.linspace(0.8, 1.3, 41))
def test_search_over_scaled_laws(scale):
    table = law(scale)
    code, amps, points = trim.search(lambda c: table[c])
    assert code == nearest(table)
    assert amps == table[code]
    assert len(points) == 5


def test_search_keeps_the_upper_code_when_it_is_nearer():
    # bits stop at 6 (5.2 uA), code 7 at 4.9 uA is nearer
    table = np.linspace(6.4e-6, 3.4e-6, 16)
    table[6], table[7] = 5.2e-6, 4.9e-6
    assert trim.search(lambda c: table[c])[0] == 7
    table[6], table[7] = 5.05e-6, 4.9e-6
    assert trim.search(lambda c: table[c])[0] == 6


def test_search_at_the_ends():
    high = law(2.0)
    code, _, points = trim.search(lambda c: high[c])
    assert code == 15 and [c for c, _ in points] == [8, 12, 14, 15]
    low = law(0.7)
    code, _, points = trim.search(lambda c: low[c])
    assert [c for c, _ in points] == [8, 4, 2, 1, 1, 0]
    assert code == nearest(low) == 0


def test_search_refuses_a_nan_current():
    table = law()
    table[4] = np.nan
    with pytest.raises(MeasureError, match="code 4"):
        trim.search(lambda c: table[c])


def test_next_code_refuses_a_history_off_the_search():
    assert trim.next_code([]) == 8
    assert trim.next_code([(8, 4.7e-6)]) == 4
    assert trim.next_code([(8, 5.1e-6)]) == 12
    with pytest.raises(MeasureError, match="wants 4"):
        trim.next_code([(8, 4.7e-6), (12, 4.2e-6)])
    table = law()
    _, _, points = trim.search(lambda c: table[c])
    with pytest.raises(MeasureError, match="6 points"):
        trim.next_code(points + [(3, 5.8e-6)])
    with pytest.raises(MeasureError, match="not finished"):
        trim.found_code(points[:3])


# ---------------------------------------------------------------- figures

def test_step_figures_exact_to_the_law():
    table = law()
    f = trim.step_figures(table)
    ratio = ((1 + 0.033 * CODES[:-1]) / (1 + 0.033 * CODES[1:])) ** 1.4
    assert f["step_max_pct"] == pytest.approx((1 - ratio[0]) * 100, rel=1e-9)
    assert f["step_min_pct"] == pytest.approx((1 - ratio[-1]) * 100, rel=1e-9)
    assert f["step_max_pct"] == pytest.approx(4.4437, abs=1e-3)
    assert f["monotonic"] == 1.0
    assert trim.steps_pct(table)[0] < 0


def test_largest_step_in_both_orders():
    base = 6e-6 * 0.97 ** CODES
    for k in (1, 13):
        table = base.copy()
        table[k + 1:] *= 0.95
        steps = trim.steps_pct(table)
        assert int(np.argmax(np.abs(steps))) == k
        f = trim.step_figures(table)
        assert f["step_max_pct"] == pytest.approx((1 - 0.97 * 0.95) * 100)
        assert f["step_min_pct"] == pytest.approx(3.0)
    rising = base[::-1].copy()
    assert trim.step_figures(rising)["monotonic"] == 1.0
    assert trim.steps_pct(rising)[0] == pytest.approx(100 / 0.97 - 100)


def test_a_reversal_or_a_flat_step_is_not_monotonic():
    table = law()
    table[9] = table[7]
    assert trim.step_figures(table)["monotonic"] == 0.0
    table = law()
    table[3] = table[2]
    f = trim.step_figures(table)
    assert f["monotonic"] == 0.0 and f["step_min_pct"] == 0.0


def test_deviation_is_signed():
    assert trim.dev_pct(5.1e-6) == pytest.approx(2.0)
    assert trim.dev_pct(4.9e-6) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        trim.dev_pct(float("nan"))


def test_worst_output_in_both_orders():
    a = {"isnk0": 5.05e-6, "isrc2": 4.8e-6, "isnk3": 5.1e-6}
    for currents in (a, dict(reversed(list(a.items())))):
        name, worst = trim.worst_output(currents)
        assert name == "isrc2" and worst == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        trim.worst_output({})
    with pytest.raises(MeasureError):
        trim.worst_output({"isnk0": float("nan")})


# ---------------------------------------------------------------- table file

def test_table_round_trip(tmp_path):
    path = tmp_path / "trim_codes.txt"
    trim.write_table(path, law())
    assert np.allclose(trim.read_table(path), law(), rtol=1e-8)
    assert path.read_text().startswith("# code current_ua\n 0  6.6\n")


@pytest.mark.parametrize("edit, match", [
    (lambda lines: lines[:-1], "codes"),
    (lambda lines: lines[:5] + ["5  5.3.2"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + ["five  5.3"] + lines[6:], "CODE CURRENT_UA"),
    (lambda lines: lines[:5] + ["4  nan"] + lines[6:], "non-finite"),
    (lambda lines: lines[:5] + ["4  0"] + lines[6:], "not positive"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "codes"),
    (lambda lines: lines + ["16  3.6"], "out of 0..15"),
])
def test_garbled_tables_fail(tmp_path, edit, match):
    path = tmp_path / "trim_codes.txt"
    trim.write_table(path, law())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=match):
        trim.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        trim.read_table(tmp_path / "trim_codes.txt")


# ---------------------------------------------------------------- bench

def test_deck_steps_run_the_search(tmp_path):
    """The deck's step loop, with ngspice's ammeter reading into the tester's source (negative)."""
    table = law(1.1)
    for _ in range(bench.SAR_STEPS):
        bench.step(tmp_path)
        script = (tmp_path / bench.STEP_SCRIPT).read_text().splitlines()
        assert script[0] == "*ng_script"
        if "op" in script:
            code = sum(1 << k for k in range(4) if f"alter vt{k} dc = 1.8" in script)
            (tmp_path / bench.SEARCH_OP).write_text(f"1.8 {-table[code]:.10e}\n")
    points = trim.read_points(tmp_path / bench.HISTORY)
    assert trim.found_code(points)[0] == nearest(table) == 9
    assert not (tmp_path / bench.PENDING).exists()


def test_code_lines():
    assert bench.code_lines(5, "1.8") == ["alter vt0 dc = 1.8", "alter vt1 dc = 0", "alter vt2 dc = 1.8",
                                          "alter vt3 dc = 0"]


def test_decks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    deck = bench.deck_27(Path("header.spice"), cells)
    lines = deck.splitlines()
    assert f".include {cells}" in lines and f".include {ROOT / 'ip' / 'kunzite_bias.spice'}" in lines
    assert lines.index(".temp 27") == lines.index(".include header.spice") + 1
    for b in range(4):
        level = "1.8" if trim.RESET_CODE >> b & 1 else "0"
        assert f"vt{b} tdrv{b} 0 dc {level} pwl(0 0 10u {level})" in lines
    assert "vforce isnk0 0 dc 0.9 pwl(0 0 10u 0.9)" in lines
    assert deck.count("\nop\n") == trim.N_CODES
    corner = bench.deck_corner(Path("header.spice"), cells, 12)
    assert ".temp" not in corner and "vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in corner
    assert "vt3 tdrv3 0 dc {vdd} pwl(0 0 10u {vdd})" in corner and "vt1 tdrv1 0 dc 0 pwl(0 0 10u 0)" in corner
    # the whole macro extracted: its own netlist alone, no second kunzite_bias
    flat = flat_macro(tmp_path / "flat.spice")
    lines = bench.deck_27(Path("header.spice"), flat).splitlines()
    assert [line for line in lines if line.startswith(".include") and "ip/" in line] == []
    assert f".include {flat}" in lines


def point_row(vdd=1.8, isnk0=5e-6, pins=0.9, amps=5e-6):
    row = [vdd, -isnk0, vdd, 0.9]
    for _ in bench.LOADED:
        row += [pins, amps]
    return " ".join(f"{v:.10e}" for v in row) + "\n"


def test_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(point_row(isnk0=5.2e-6, amps=4.9e-6))
    currents = bench.point(path, 1.8)
    assert currents["isnk0"] == pytest.approx(5.2e-6) and currents["isrc3"] == pytest.approx(4.9e-6)
    assert list(currents) == bench.OUTPUTS
    for row, match in ((point_row(vdd=1.62), "supply"), (point_row(pins=1.2), "outside"),
                       (point_row(isnk0=-5e-6), "live"), (point_row(amps=1e-9), "live")):
        path.write_text(row)
        with pytest.raises(MeasureError, match=match):
            bench.point(path, 1.8)
    path.write_text(point_row().replace(" ", " nan ", 1))
    with pytest.raises(MeasureError):
        bench.point(path, 1.8)


def test_check_log():
    good = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 3
    bench.check_log(good, 27, "run.log")
    with pytest.raises(MeasureError, match="stepping"):
        bench.check_log(good + "Note: Starting dynamic gmin stepping\n", 27, "run.log")
    with pytest.raises(MeasureError, match="analyses"):
        bench.check_log(good, 85, "run.log")


def test_check_search():
    table = law()
    bench.check_search([(8, table[8]), (4, table[4])], table)
    with pytest.raises(MeasureError, match="code 4"):
        bench.check_search([(8, table[8]), (4, table[4] * 1.001)], table)


def test_free_nets_on_the_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    names = ["kb_core", "kb_ref", "kb_vkn", "kb_sink", "kb_startup", "kb_vkp", "kb_src", "kb_pd"]
    cells.write_text("".join((ROOT / "ip" / f"{n}.spice").read_text() for n in names))
    assert bench.free_nets(cells) == [net for k in range(4)
                                      for net in (f"trim{k}", f"tdrv{k}", f"xdut.xcore.xref.sw{k}")]



def test_free_nets_on_the_flat_macro(tmp_path):
    # the extraction's names, with the inverters' drain and source either way
    for swap in (False, True):
        cells = flat_macro(tmp_path / f"flat{swap}.spice", swap=swap)
        assert bench.free_nets(cells) == [net for k in range(4)
                                          for net in (f"trim{k}", f"tdrv{k}", f"xdut.xcore_xref_sw{k}")]


# ---------------------------------------------------------------- plot

def plot_run(tmp_path, cells_text):
    run = tmp_path / "spec"
    for k, corner in enumerate(("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")):
        folder = run / "trim" / corner
        folder.mkdir(parents=True)
        trim.write_table(folder / "trim_codes.txt", law(0.8 + 0.1 * k))
        (folder / "cells.spice").write_text(cells_text)
    return run


def test_trim_plot(tmp_path):
    from kbias import plots
    run = plot_run(tmp_path, "* The cells of bench trim\n* kunzite_bias\n* kb_vkp\n")
    out = plots.trim_codes(run, tmp_path)
    assert out.name == "trim_codes.png" and out.stat().st_size > 1000
    (run / "trim" / "ff_cold" / "trim_codes.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        plots.trim_codes(run, tmp_path)
    (run / "trim" / "ff_cold").rename(tmp_path / "gone")
    with pytest.raises(MeasureError, match="no run folder for corner ff_cold"):
        plots.trim_codes(run, tmp_path)


def test_trim_plot_refuses_mixed_netlists(tmp_path):
    from kbias import plots
    run = plot_run(tmp_path, "* The cells of bench trim\n* kunzite_bias\n")
    (run / "trim" / "tt" / "cells.spice").write_text("* The cells of bench trim\n* kunzite_bias, extracted by Magic\n")
    with pytest.raises(MeasureError, match="different netlists"):
        plots.trim_codes(run, tmp_path)
