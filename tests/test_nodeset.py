# ============================================================================
# test_nodeset.py  Known answers for kbias/nodeset.py
# ============================================================================
import pytest

from kbias.measure import MeasureError
from kbias.nodeset import main, nodesets, seeded_deck

DECK = """* run at tt
.include cells.spice
vsup vdd 0 dc 1.8
.control
tran 2u 1440u 40u
.endc
.param vdd=1.8
.end
"""
NODES = """* Intermediate Transient Solution
.ic v(vdd) = 1.8
.ic v(xdut.nb) = 0.670828
.ic v(xls0.m) = 1.5e-01
"""


def test_seeded_deck_holds_the_netlist_and_every_nodeset():
    assert seeded_deck(DECK, NODES).splitlines() == [
        "* run at tt", ".include cells.spice", "vsup vdd 0 dc 1.8", ".param vdd=1.8",
        ".nodeset v(vdd) = 1.8", ".nodeset v(xdut.nb) = 0.670828", ".nodeset v(xls0.m) = 0.15", ".end"]


def test_refuses_garbled_nodes_and_decks():
    with pytest.raises(MeasureError, match="line 2"):
        nodesets(NODES.replace(".ic v(vdd) = 1.8", ".ic v(vdd) 1.8"))
    with pytest.raises(MeasureError, match="not a voltage"):
        nodesets(NODES.replace("0.670828", "nan"))
    with pytest.raises(MeasureError, match="no node"):
        nodesets("* Intermediate Transient Solution\n")
    with pytest.raises(MeasureError, match="control"):
        seeded_deck(DECK.replace(".endc\n", ""), NODES)
    with pytest.raises(MeasureError, match="no .end"):
        seeded_deck(DECK.replace(".end\n", ""), NODES)


def test_command_line(tmp_path, capsys):
    deck, nodes, out = tmp_path / "run.sp", tmp_path / "nodes.txt", tmp_path / "point.sp"
    deck.write_text(DECK)
    assert main(["nodeset.py", str(nodes), str(deck), str(out)]) == 1
    assert "no such file" in capsys.readouterr().err and not out.exists()
    nodes.write_text(NODES.replace("1.5e-01", "inf"))
    assert main(["nodeset.py", str(nodes), str(deck), str(out)]) == 1
    assert not out.exists()
    nodes.write_text(NODES)
    assert main(["nodeset.py", str(nodes), str(deck)]) == 2
    assert main(["nodeset.py", str(nodes), str(deck), str(out)]) == 0
    assert out.read_text() == seeded_deck(DECK, NODES)


def test_free_nodes_get_no_nodeset(tmp_path):
    lines = nodesets(NODES, ["XDUT.nb"])
    assert lines == [".nodeset v(vdd) = 1.8", ".nodeset v(xls0.m) = 0.15"]
    with pytest.raises(MeasureError, match="no node xdut.sw0"):
        nodesets(NODES, ["xdut.nb", "xdut.sw0"])
    deck, nodes, free, out = (tmp_path / n for n in ("run.sp", "nodes.txt", "free.txt", "point.sp"))
    deck.write_text(DECK)
    nodes.write_text(NODES)
    free.write_text("xls0.m\n")
    assert main(["nodeset.py", str(nodes), str(deck), str(out), str(free)]) == 0
    assert out.read_text() == seeded_deck(DECK, NODES, ["xls0.m"])
    assert "xls0.m" not in out.read_text()
    assert main(["nodeset.py", str(nodes), str(deck), str(out), str(tmp_path / "none.txt")]) == 1
