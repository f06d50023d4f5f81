# ============================================================================
# test_area.py  Known answers of the macro's area estimate
# ============================================================================
import pytest

from kbias import area
from kbias.measure import Device, MeasureError


def mos(name, w, l, m=None):
    params = {"w": str(w), "l": str(l)}
    if m:
        params["m"] = str(m)
    return Device(name, "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b", params)


def mim(name, w, l):
    return Device(name, area.MIM, "a", "b", "", "", {"w": str(w), "l": str(l)})


def test_device_area_sums_w_times_l_with_multiplicity():
    assert area.device_area([mos("a", 2, 3), mos("b", 1, 0.5, m=4)]) == pytest.approx(8.0)


def test_estimate_scales_by_the_core_density():
    core = [mos("a", 10, 10)]                      # 100 um2 of gates in 500 um2 drawn
    other = [mos("b", 5, 4), mim("c", 12, 12)]     # 20 um2 of gates, one 12 x 12 MIM
    e = area.estimate(500.0, core, other)
    assert e["density"] == pytest.approx(5.0)
    assert e["other_um2"] == pytest.approx(100.0)
    assert e["mim_um2"] == pytest.approx(16 * 16)
    assert e["macro_um2"] == pytest.approx(500 + 100 + 256)


def test_core_and_other_are_not_swapped():
    small, large = [mos("a", 1, 1)], [mos("b", 4, 4)]
    assert area.estimate(100.0, large, small)["other_um2"] == pytest.approx(100 / 16)
    assert area.estimate(100.0, small, large)["other_um2"] == pytest.approx(1600.0)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        area.estimate(0.0, [mos("a", 1, 1)], [mos("b", 1, 1)])
    with pytest.raises(MeasureError):
        area.device_area([])
    with pytest.raises(MeasureError):
        area.device_area([Device("x", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b", {"w": "1"})])
    with pytest.raises(MeasureError):
        area.device_area([mos("a", "garbage", 1)])


def test_main_on_the_project(capsys):
    assert area.main(["area", "12683"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["macro_um2"]) > 12683
    assert area.main(["area"]) == 2
