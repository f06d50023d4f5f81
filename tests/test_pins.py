# ============================================================================
# test_pins.py  The pin map read from a LEF, and its names spread
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("pins", ROOT / "layout" / "pins.py")
pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pins)
spec = importlib.util.spec_from_file_location("annotate", ROOT / "layout" / "annotate.py")
annotate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(annotate)


def test_known_pins():
    size, found = pins.read_lef((CASES / "macro_pins.lef").read_text())
    assert size == (100.0, 50.0)
    assert list(found) == ["vdd", "isnk0", "trim0", "isrc0"]
    assert found["vdd"]["use"] == "power" and found["trim0"]["direction"] == "input"
    assert found["isnk0"]["shapes"] == [("met3", 10.0, 49.4, 10.4, 50.0)]
    assert pins.place(found["isnk0"]["shapes"][0], size) == ("top", pytest.approx(10.2))
    assert pins.place(found["trim0"]["shapes"][0], size) == ("left", pytest.approx(21.0))
    assert pins.place(found["isrc0"]["shapes"][0], size) == ("right", pytest.approx(30.2))
    table = pins.table(size, found).splitlines()
    assert table[2] == "| vdd | power | strap | met4 | x 40.00 .. 42.40, y 10.00 .. 50.00 |"
    assert table[3] == "| isnk0 | output | top | met3 | x = 10.20 |"
    assert table[4] == "| trim0 | input | left | met2 | y = 21.00 |"


def test_garbled_or_missing_lef_fails(tmp_path, capsys):
    text = (CASES / "macro_pins.lef").read_text()
    with pytest.raises(ValueError, match="SIZE"):
        pins.read_lef(text.replace("SIZE", "SIZ"))
    with pytest.raises(ValueError, match="no RECT"):
        pins.read_lef(text.replace("        RECT 10.000 49.400 10.400 50.000 ;\n", ""))
    with pytest.raises(ValueError, match="four numbers"):
        pins.read_lef(text.replace("RECT 0.000 20.840 12.000 21.160", "RECT 0.000 20.840 12.000"))
    with pytest.raises(ValueError, match="no PIN"):
        pins.read_lef("SIZE 1 BY 1 ;\n")
    assert pins.main(["pins.py", str(tmp_path / "missing.lef")]) == 1
    assert "pins.py" in capsys.readouterr().out


def test_crowded_names_spread_apart():
    # three names 0.1 apart need 1.0 each: spread about their mean, order kept
    out = annotate.spread([10.0, 10.1, 10.2], 1.0)
    assert out == pytest.approx([9.1, 10.1, 11.1])
    # names already apart stay where they are
    assert annotate.spread([0.0, 5.0, 9.0], 1.0) == pytest.approx([0.0, 5.0, 9.0])
