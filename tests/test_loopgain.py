# ============================================================================
# test_loopgain.py  Known answers for kbias/loopgain.py
# ============================================================================
import numpy as np
import pytest

from kbias import loopgain
from kbias.measure import MeasureError, read_table

F = np.logspace(0, 9, 181)
W1 = 2 * np.pi * 1e6


def network(t_loop, s, bilateral=True):
    """Y11, Y12, Y21, Y22 of a node broken in two whose loop gain (closed loop 1 / (1 - T)) is t_loop."""
    y11 = 60e-6 + s * 0.3e-12
    y22 = 2e-9 + s * 0.05e-12
    y12 = s * 1e-15 if bilateral else 0 * s
    y21 = -t_loop * (y11 + y22) - y12
    return y11, y12, y21, y22


def inject(y, vp, ip):
    """v(x) and i(vp) with vp from x to y and ip into x, each frequency solved as a linear system."""
    y11, y12, y21, y22 = y
    v = np.empty(len(y11), complex)
    i = np.empty(len(y11), complex)
    for k in range(len(y11)):
        # unknowns vx, vy, iv: ip - iv = y11 vx + y12 vy; iv = y21 vx + y22 vy; vx - vy = vp
        a = np.array([[y11[k], y12[k], 1], [y21[k], y22[k], -1], [1, -1, 0]], complex)
        vx, _, iv = np.linalg.solve(a, np.array([ip, 0, vp], complex))
        v[k], i[k] = vx, iv
    return v, i


def runs(t_loop, bilateral=True):
    y = network(t_loop, 2j * np.pi * F, bilateral)
    return inject(y, 1, 0), inject(y, 0, 1)


def table(v, i):
    return np.column_stack([F, v.real, v.imag, i.real, i.imag])


# ---------------------------------------------------------------- Tian's combination

@pytest.mark.parametrize("bilateral", [False, True])
def test_known_single_pole_loop(bilateral):
    t_true = 0.6 / (1 + 2j * np.pi * F / W1)
    (v1, i1), (v2, i2) = runs(t_true, bilateral)
    t = loopgain.tian(v1, i1, v2, i2)
    assert np.allclose(t, t_true, rtol=1e-9, atol=1e-12)
    figs = loopgain.figures(F, t, 1.0, 1e9)
    assert figs["dc_gain"] == pytest.approx(0.6, rel=1e-6)
    assert figs["peak_gain"] == pytest.approx(0.6, rel=1e-6)
    assert figs["peak_mhz"] == pytest.approx(1e-6)


def test_sign_follows_the_feedback():
    # a negative-feedback loop of the same gain prints -0.6; the runs swapped give neither
    (v1, i1), (v2, i2) = runs(-0.6 / (1 + 2j * np.pi * F / W1))
    t = loopgain.tian(v1, i1, v2, i2)
    assert loopgain.figures(F, t, 1.0, 1e9)["dc_gain"] == pytest.approx(-0.6, rel=1e-6)
    swapped = loopgain.tian(v2, i2, v1, i1)
    assert not np.allclose(np.abs(swapped[:10]), 0.6, rtol=0.1)


def test_loop_gain_from_tables(tmp_path):
    t_true = 0.6 / (1 + 2j * np.pi * F / W1)
    (v1, i1), (v2, i2) = runs(t_true)
    np.savetxt(tmp_path / "acv.txt", table(v1, i1))
    np.savetxt(tmp_path / "aci.txt", table(v2, i2))
    f, t = loopgain.loop_gain(read_table(tmp_path / "acv.txt"), read_table(tmp_path / "aci.txt"))
    assert np.allclose(f, F) and np.allclose(t, t_true, rtol=1e-6)


def test_resonant_loop_peaks_at_its_resonance():
    w0, q = 2 * np.pi * 1e5, 4.0
    s = 2j * np.pi * F
    t_true = 0.5 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    (v1, i1), (v2, i2) = runs(t_true)
    figs = loopgain.figures(F, loopgain.tian(v1, i1, v2, i2), 1.0, 1e9)
    k = int(np.argmax(np.abs(t_true)))
    assert figs["peak_gain"] == pytest.approx(abs(t_true[k]), rel=1e-6) and figs["peak_gain"] > 1.9
    assert figs["peak_mhz"] == pytest.approx(F[k] / 1e6) and 0.08 < figs["peak_mhz"] < 0.12
    assert figs["dc_gain"] == pytest.approx(0.5, rel=1e-6)


# ---------------------------------------------------------------- peak pick

def test_peak_pick_in_both_orders():
    f = np.array([1.0, 10.0, 100.0])
    up = loopgain.figures(f, np.array([0.3, 0.5, 0.7]), 1.0, 100.0)
    down = loopgain.figures(f, np.array([0.7, 0.5, 0.3]), 1.0, 100.0)
    assert (up["peak_gain"], up["peak_mhz"]) == (pytest.approx(0.7), pytest.approx(1e-4))
    assert (down["peak_gain"], down["peak_mhz"]) == (pytest.approx(0.7), pytest.approx(1e-6))
    assert up["dc_gain"] == pytest.approx(0.3) and down["dc_gain"] == pytest.approx(0.7)


def test_plateau_peak_is_its_lowest_frequency():
    f = np.array([1.0, 10.0, 100.0])
    figs = loopgain.figures(f, np.array([0.6, 0.6 * (1 + 1e-9), 0.2]), 1.0, 100.0)
    assert figs["peak_mhz"] == pytest.approx(1e-6)


# ---------------------------------------------------------------- bad input

def test_garbled_tables_fail():
    (v1, i1), (v2, i2) = runs(0.6 / (1 + 2j * np.pi * F / W1))
    good = table(v1, i1)
    with pytest.raises(MeasureError, match="5 columns"):
        loopgain.ac_run(good[:, :4], "run")
    bad = good.copy()
    bad[3, 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        loopgain.ac_run(bad, "run")
    with pytest.raises(MeasureError, match="increasing"):
        loopgain.ac_run(good[::-1], "run")
    with pytest.raises(MeasureError, match="at least 2"):
        loopgain.ac_run(good[:1], "run")
    with pytest.raises(MeasureError, match="share"):
        loopgain.loop_gain(good, table(v2, i2)[:-1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loopgain.loop_gain(read_table(tmp_path / "acv.txt"), read_table(tmp_path / "aci.txt"))


def test_range_and_flatness_are_checked():
    t = 0.6 / (1 + 2j * np.pi * F / W1)
    with pytest.raises(MeasureError, match="want 1 .. 1e\\+10"):
        loopgain.figures(F, t, 1.0, 1e10)
    with pytest.raises(MeasureError, match="not flat"):
        loopgain.figures(F[120:], t[120:], F[120], 1e9)
    with pytest.raises(MeasureError, match="non-finite"):
        loopgain.figures(F, np.where(F > 1e5, np.nan, t), 1.0, 1e9)
    with pytest.raises(MeasureError, match="one length"):
        loopgain.figures(F, t[:-1], 1.0, 1e9)


def test_infinite_loop_gain_fails():
    ones = np.ones(3, complex)
    # D = 2 (I1 V2 - V1 I2) + V1 + I2 = 1
    with pytest.raises(MeasureError, match="infinite"):
        loopgain.tian(ones, ones * 0, ones * 0, ones * 0)
    with pytest.raises(MeasureError, match="one length"):
        loopgain.tian(ones, ones, ones, ones[:2])
