# ============================================================================
# test_loop.py  The loop bench's split netlist, rails and operating point
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from benchmod import load
from kbias import probe
from kbias.measure import MeasureError, flatten

loop = load("loop")
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["kb_vkp", "kb_src", "kb_startup", "kb_pd"]


@pytest.fixture(scope="module")
def sources():
    return loop.read_sources(ROOT)


@pytest.fixture(scope="module")
def split_file(sources, tmp_path_factory):
    path = tmp_path_factory.mktemp("loop") / "loop_core.spice"
    path.write_text(loop.split_netlist(sources))
    return path


def block_files():
    return [ROOT / "ip" / f"{name}.spice" for name in BLOCKS]


def test_the_bench_takes_the_blocks_from_ip():
    assert sorted(loop.BLOCK_FILES) == sorted(block_files())


# ---------------------------------------------------------------- split netlist

def test_only_the_split_lines_change(sources, split_file):
    lines = split_file.read_text().splitlines()
    assert lines[0].startswith("* ")
    changed = {}
    k = 1
    for name in loop.SPLIT_FILES:
        for line in sources[name].splitlines():
            if lines[k] != line:
                changed[line] = lines[k]
            k += 1
        assert lines[k] == ""
        k += 1
    assert k == len(lines)
    assert changed == {
        ".subckt kb_ref vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3":
            ".subckt kb_ref vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3 nbd",
        "XMPC1 nb vkp p1m vdd kb_ref_pcas": "XMPC1 nbd vkp p1m vdd kb_ref_pcas",
        ".subckt kb_core vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en":
            ".subckt kb_core vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en nbd",
        "XREF vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3 kb_ref":
            "XREF vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3 nbd kb_ref",
        ".subckt kunzite_bias vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en":
            ".subckt kunzite_bias vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en nb nbd",
        "XCORE vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en kb_core":
            "XCORE vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en nbd kb_core",
    }


def test_split_moves_only_mpc1s_drain(split_file):
    product = flatten([ROOT / "ip" / f"{name}.spice" for name in loop.SPLIT_FILES] + block_files(),
                      probe.TOP_LINE)
    split = flatten([split_file] + block_files(), loop.FLATTEN_LINE)
    assert [d.path for d in split] == [d.path for d in product]
    moved = []
    for old, new in zip(product, split):
        assert (new.model, new.g, new.s, new.b, new.params) == (old.model, old.g, old.s, old.b, old.params)
        if new.d != old.d:
            assert (old.d, new.d) == ("xdut.nb", "xdut.nbd")
            moved.append(new.path)
    assert moved == [f"xdut.xcore.xref.xmpc1.xf{k}" for k in range(1, 8)]
    on_nb = [d.path for d in split if "xdut.nb" in (d.d, d.g, d.s)]
    assert "xdut.xcore.xref.xmnc1a.xf1" in on_nb and "xdut.xcore.xref.xmn1a" in on_nb


def test_loop_devices(split_file):
    found = loop.loop_devices([split_file] + block_files())
    assert [d.path for d in found["mn1"]] == ["xdut.xcore.xref.xmn1a", "xdut.xcore.xref.xmn1b"]
    assert [d.path for d in found["mn2"]] == [f"xdut.xcore.xref.xmn2{c}" for c in "abcdefgh"]
    vecs = loop.op_vectors(found)
    assert vecs[0] == "v(xdut.xcore.xref.n2s)" and len(vecs) == 1 + 3 * 10
    assert vecs[1] == "@m.xdut.xcore.xref.xmn1a.msky130_fd_pr__nfet_01v8[id]"


def test_split_refuses_a_netlist_it_cannot_split(sources):
    def fails(match, **changed):
        with pytest.raises(MeasureError, match=match):
            loop.split_netlist({**sources, **changed})

    ref, top = sources["kb_ref"], sources["kunzite_bias"]
    fails("0 lines for XMPC1", kb_ref=ref.replace("XMPC1 nb vkp p1m vdd kb_ref_pcas\n", ""))
    fails("XMPC1's drain is not nb", kb_ref=ref.replace("XMPC1 nb ", "XMPC1 nx "))
    fails("2 lines for XMPC1", kb_ref=ref.replace("XMPC1 nb vkp p1m vdd kb_ref_pcas\n",
                                                   "XMPC1 nb vkp p1m vdd kb_ref_pcas\n" * 2))
    fails("no port nb", kb_ref=ref.replace("pdn pdb nb pb", "pdn pdb nq pb"))
    fails("already uses the net nbd", kb_ref=ref.replace("XMN1A n1d", "XMN1A nbd"))
    fails("kunzite_bias has no net nb", kunzite_bias=top.replace(" nb ", " nq ").replace("Cw_nb nb", "Cw_nb nq"))
    fails("0 definitions of subckt kb_core", kb_core="* empty\n")
    partial = dict(sources)
    del partial["kb_sink"]
    with pytest.raises(MeasureError, match="no text for kb_sink"):
        loop.split_netlist(partial)


def test_missing_source_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop.read_sources(tmp_path)


# ---------------------------------------------------------------- deck

def test_deck_probe_is_zero_at_dc(tmp_path):
    text = loop.deck_text(tmp_path / "h.spice", tmp_path / "s.spice", ["v(a)", "@m.x[gm]"])
    lines = text.splitlines()
    assert [ln for ln in lines if ln.startswith(".include")][:2] == [f".include {tmp_path / 'h.spice'}",
                                                                    f".include {tmp_path / 's.spice'}"]
    assert all(f".include {f}" in lines for f in block_files())
    assert lines[0].startswith("kunzite-bias loop") and lines[1].startswith("* ====")
    assert "vlp nb nbd dc 0 ac 1" in lines and "ilp 0 nb dc 0 ac 0" in lines
    assert loop.TOP_LINE in lines and "save all @m.x[gm]" in lines
    assert "alter vlp acmag = 0" in lines and "alter ilp acmag = 1" in lines
    assert lines.count("ac dec 20 1 1e+09") == 2


# ---------------------------------------------------------------- rails

def test_rails_move_by_the_pins_offset():
    row = np.array([4e-5, 2.0, 0.2] + [0.85] * 8 + [0.95] * 4)
    text = loop.rails_script(row)
    assert "alter vrs dc = 2.050000" in text and "alter @vrs[pwl] = [ 0 0 10u 2.050000 ]" in text
    assert "alter vrr dc = 0.150000" in text and "alter @vrr[pwl] = [ 0 0 10u 0.150000 ]" in text
    with pytest.raises(MeasureError, match="values"):
        loop.rails_script(row[:-1])


# ---------------------------------------------------------------- operating point

def op_row(iref=-5e-6, nbd=0.67, pins=0.9, n2s=0.068):
    gm1, gm2, gmb2, id2 = 64e-6, 24e-6, 6e-6, 1.25e-6
    devices = [5e-6, gm1, 10e-6] + [id2, gm2, gmb2] * 4
    return np.array([1.8, iref, 0.67, nbd] + [pins] * 12 + [n2s] + devices)


def test_operating_point_known_answer():
    point = loop.op_point(op_row(), 1, 4)
    rs = 0.068 / 5e-6
    assert point["hand_gain"] == pytest.approx(96e-6 / (1 + 96e-6 * rs) / 64e-6)
    assert point["hand_body_gain"] == pytest.approx(96e-6 / (1 + 120e-6 * rs) / 64e-6)
    assert point["iref_ua"] == pytest.approx(5.0)
    assert point["pin_min_v"] == pytest.approx(0.9) and point["pin_max_v"] == pytest.approx(0.9)


def test_operating_point_refuses_a_dead_or_disturbed_loop():
    with pytest.raises(MeasureError, match="not the live"):
        loop.op_point(op_row(iref=-1e-6), 1, 4)
    with pytest.raises(MeasureError, match="probe holds"):
        loop.op_point(op_row(nbd=0.68), 1, 4)
    with pytest.raises(MeasureError, match="isnk0 sits"):
        loop.op_point(op_row(pins=0.5), 1, 4)
    with pytest.raises(MeasureError, match="off"):
        loop.op_point(op_row(n2s=-0.01), 1, 4)
    with pytest.raises(MeasureError, match="values"):
        loop.op_point(op_row()[:-1], 1, 4)


def test_no_figure_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main(["loop.py"]) == 1
    assert "no figure" in capsys.readouterr().out
    assert loop.main(["loop.py", "extra"]) == 2


# ---------------------------------------------------------------- wiring from the extraction

def test_wire_loads_on_the_split_top_level(tmp_path, split_file):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kunzite_bias vdd vss nb pb nbs vkn pbs vkp\n"
                       "C1 nb vss 20f\nC2 nb pb 3f\nC3 pbs vdd 7f\nC4 vkn vss 1e-15\n.ends\n")
    loads = loop.wire_loads(netlist)
    assert loads["nb"] == pytest.approx(23e-15) and loads["pb"] == pytest.approx(3e-15)
    assert loads["pbs"] == pytest.approx(7e-15) and loads["vkp"] == 0.0
    lines = loop.with_loads(split_file.read_text(), loads).splitlines()
    k = lines.index("Cwire_nb nb vss 2.3e-14")
    cards = lines[k:k + len(loop.WIRED_NETS)]
    assert [c.split()[1] for c in cards] == loop.WIRED_NETS
    assert lines[k + len(cards)].lower().startswith(".ends")
    assert loop._subckt_span(lines, "kunzite_bias")[1] == k + len(cards)
    # the core alone holds no kunzite_bias: the bench cannot read its wiring
    netlist.write_text(".subckt kb_core nb\nC1 nb 0 1f\n.ends\n")
    with pytest.raises(MeasureError, match="no subckt 'kunzite_bias'"):
        loop.wire_loads(netlist)
