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
PINS = "isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3"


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


def test_instance_lines_give_the_fitted_currents(tmp_path):
    osdi = tmp_path / "kunzite_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "kunzite_bias.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    holds = "\n".join(f"vh{k} {pin} 0 0.9" for k, pin in enumerate(PINS.split()))
    currents = " ".join(f"i(vh{k})" for k in range(12))
    (tmp_path / "deck.sp").write_text(DECK.format(corner="tt", root=ROOT, pins=PINS, holds=holds, osdi=osdi,
                                                  currents=currents))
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
