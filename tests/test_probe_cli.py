# ============================================================================
# test_probe_cli.py  kbias.probe's command-line lists
# ============================================================================
"""kbias.probe's command-line lists: ngspice's shell command turns commas into spaces, so '+' joins too."""

import pytest

from kbias.measure import MeasureError
from kbias.probe import split_list


def test_split_list_plus_and_comma():
    assert split_list("snk*_mb+snk_in_md") == ["snk*_mb", "snk_in_md"]
    assert split_list("vds,vdsat") == ["vds", "vdsat"]
    assert split_list("ref") == ["ref"]


def test_split_list_rejects_empty_items():
    for bad in ("", "vds+", "+vds", "vds,,vdsat"):
        with pytest.raises(MeasureError, match="empty item"):
            split_list(bad)
