# ============================================================================
# test_trimsize.py  Known answers of the trim sizing figures
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kbias import trimsize
from kbias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def law(i0=6.6e-6, r=0.033, s=1.4):
    """I(c) = i0 / (1 + r c)^s over codes 0..15."""
    return i0 / (1 + r * np.arange(16)) ** s


# ---------------------------------------------------------------- steps

def test_steps_follow_the_law():
    st = trimsize.steps(law())
    assert st[0] == pytest.approx(1 - 1.033 ** -1.4, rel=1e-12)          # 4.44 %
    assert st[-1] == pytest.approx(1 - (1.495 / 1.462) ** -1.4, rel=1e-12)  # 3.08 %
    assert np.all(st > 0)


def test_a_rising_current_gives_negative_steps():
    assert np.all(trimsize.steps(law()[::-1]) < 0)


def test_steps_refuse_garbled_tables():
    for bad in ([5e-6], [5e-6, np.nan], [5e-6, -1e-6], [[5e-6, 4e-6]]):
        with pytest.raises(MeasureError):
            trimsize.steps(bad)


# ---------------------------------------------------------------- margins

def test_margins_of_a_centred_die():
    i = law()
    lo, hi = trimsize.margins(i, 0.0)
    # low end: steps of 4.44 % from 6.6 uA down to 5 uA
    assert lo == pytest.approx(math.log(6.6 / 5) / -math.log(1.033 ** -1.4), rel=1e-9)
    assert hi == pytest.approx(math.log(5e-6 / i[-1]) / -math.log(1 - trimsize.steps(i)[-1]), rel=1e-9)
    assert lo > 6 and hi > 0


def test_sigma_narrows_both_ends_not_one():
    i = law()
    lo0, hi0 = trimsize.margins(i, 0.0)
    lo1, hi1 = trimsize.margins(i, 0.02)
    assert lo1 < lo0 and hi1 < hi0
    # a die 6 % low at code 0: 6.6 * 0.94 = 6.204 uA
    assert lo1 == pytest.approx(math.log(6.204 / 5) / -math.log(1.033 ** -1.4), rel=1e-9)


def test_a_range_short_at_the_top_gives_a_negative_margin():
    lo, hi = trimsize.margins(law(i0=9.5e-6), 0.0)   # 5.41 uA at code 15
    assert hi < 0 < lo


def test_margins_refuse_a_bad_sigma():
    with pytest.raises(MeasureError):
        trimsize.margins(law(), -0.01)
    with pytest.raises(MeasureError):
        trimsize.margins(law(), float("nan"))


# ---------------------------------------------------------------- sigma

def test_sigma_of_known_seeds():
    assert trimsize.sigma_of([4.9e-6, 5.0e-6, 5.1e-6]) == pytest.approx(0.02, rel=1e-9)


def test_sigma_refuses_short_or_garbled_seeds():
    for bad in ([5e-6, 5e-6], [5e-6, np.nan, 5e-6], [5e-6, 0.0, 5e-6]):
        with pytest.raises(MeasureError):
            trimsize.sigma_of(bad)


# ---------------------------------------------------------------- decks

def test_trim_sources_set_each_bit():
    text = trimsize.trim_sources(0b1001)
    assert "vtrim0 tdrv0 0 {vdd}" in text and "vtrim3 tdrv3 0 {vdd}" in text
    assert "vtrim1 tdrv1 0 0" in text and "vtrim2 tdrv2 0 0" in text
    assert text.count(" 1k") == 4
    with pytest.raises(MeasureError):
        trimsize.trim_sources(16)


def test_the_benches_reset_code_is_the_sizing_one():
    text = (ROOT / "benches" / "trim.spice").read_text()
    code = 0
    for line in text.splitlines():
        m = re.match(r"^Rt(\d)\s+(\w+)\s+trim\1\s+1k$", line)
        if m and m.group(2) == "rail":
            code |= 1 << int(m.group(1))
        elif m:
            assert m.group(2) == "gnd"
    assert len(re.findall(r"^Rt\d", text, re.M)) == 4
    assert code == trimsize.RESET_CODE


def test_the_switch_deck_reads_kb_ref():
    sw, unit = trimsize.switch_lines()
    assert sw.count("sky130_fd_pr__nfet_01v8") == 10
    assert unit.startswith("sky130_fd_pr__res_high_po w=2.85")
