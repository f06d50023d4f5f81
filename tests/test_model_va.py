# ============================================================================
# test_model_va.py  The model as a chip-level deck instantiates it
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kbias import fit
from kbias.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
PINS = "isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 " + " ".join(f"{pin}_en" for pin in "isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3".split())


def test_parameter_sets_of_every_corner():
    for corner in CORNERS:
        cards = fit.read_cards(ROOT / "model" / "params" / f"{corner}.spice")
        for kind in ("sink", "source"):
            assert 2.5e-6 < cards[kind]["i0"] < 10e-6
        assert "generated, not edited" in (ROOT / "model" / "params" / f"{corner}.spice").read_text()


def test_cards_round_trip_and_garbled(tmp_path):
    params = {k: {p: float(n + 1) for n, p in enumerate(fit.KIND_PARAMS)} for k in ("sink", "source")}
    params["supply"] = {"iq": 3e-5, "kq": 0.04, "ipd": 1e-9}
    path = tmp_path / "p.spice"
    path.write_text(fit.model_cards(params, "a test"))
    assert fit.read_cards(path) == params
    path.write_text(fit.model_cards(params, "a test").replace("kline2=3", "kline2=x"))
    with pytest.raises(MeasureError, match="NAME=NUMBER"):
        fit.read_cards(path)
    path.write_text(".model kb_sink_fit kb_sink_model i0=1\n")
    with pytest.raises(MeasureError, match="parameters"):
        fit.read_cards(path)


DECK = """kunzite-bias model instance at {corner}
.include {root}/model/params/{corner}.spice
.include {root}/model/kunzite_bias_model.spice
vdd vdd 0 1.8
vpd pd 0 0
xbias vdd 0 pd {pins} kunzite_bias_model
{holds}
.control
pre_osdi {osdi}
set wr_singlescale
op
wrdata on.txt i(vdd) {currents}
alter vpd dc = 1.8
op
wrdata off.txt i(vdd) {currents}
.endc
.end
"""


CURRENTS = " ".join(f"i(vh{k})" for k in range(12))


def holds(low=()):
    """Outputs and trim pins held at 0.9 V, every enable at the supply but those in low."""
    pins = PINS.split()
    lines = [f"vh{k} {pin} 0 0.9" for k, pin in enumerate(pins[:16])]
    lines += [f"ve{k} {pin} 0 {0 if pin in low else 1.8}" for k, pin in enumerate(pins[16:])]
    return "\n".join(lines)


def test_instance_lines_give_the_fitted_currents(tmp_path):
    osdi = tmp_path / "kunzite_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "kunzite_bias.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / "deck.sp").write_text(DECK.format(corner="tt", root=ROOT, pins=PINS, holds=holds(), osdi=osdi,
                                                  currents=CURRENTS))
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    cards = fit.read_cards(ROOT / "model" / "params" / "tt.spice")
    on = read_table(tmp_path / "on.txt", ncols=14)[0]
    off = read_table(tmp_path / "off.txt", ncols=14)[0]
    # a sink draws its current out of the hold, a source pushes it in; the supply delivers iq and the sources
    assert np.allclose(-on[2:10], cards["sink"]["i0"], rtol=1e-6)
    assert np.allclose(on[10:14], cards["source"]["i0"], rtol=1e-6)
    assert -on[1] == pytest.approx(cards["supply"]["iq"] + 4 * cards["source"]["i0"], rel=1e-6)
    assert np.allclose(-off[2:10], cards["sink"]["ileak"], rtol=1e-3)
    assert np.allclose(off[10:14], cards["source"]["ileak"], rtol=1e-3)
    assert -off[1] == pytest.approx(cards["supply"]["ipd"] + 4 * cards["source"]["ileak"], rel=1e-3)


def test_an_output_is_off_while_its_enable_is_low(tmp_path):
    osdi = tmp_path / "kunzite_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "kunzite_bias.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / "deck.sp").write_text(DECK.format(corner="tt", root=ROOT, pins=PINS, osdi=osdi,
                                                  holds=holds(low=("isnk2_en", "isrc1_en")),
                                                  currents=CURRENTS))
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    cards = fit.read_cards(ROOT / "model" / "params" / "tt.spice")
    on = read_table(tmp_path / "on.txt", ncols=14)[0]
    sinks, sources = -on[2:10], on[10:14]
    assert sinks[2] == pytest.approx(cards["sink"]["ileak"], rel=1e-3)
    assert sources[1] == pytest.approx(cards["source"]["ileak"], rel=1e-3)
    assert np.allclose(np.delete(sinks, 2), cards["sink"]["i0"], rtol=1e-6)
    assert np.allclose(np.delete(sources, 1), cards["source"]["i0"], rtol=1e-6)
    assert -on[1] == pytest.approx(cards["supply"]["iq"] + 3 * cards["source"]["i0"]
                                   + cards["source"]["ileak"], rel=1e-6)
