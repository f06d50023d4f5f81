# ============================================================================
# test_probe.py  Device probes by nets and dump readers
# ============================================================================
"""Tests of kbias.probe: devices found by their nets in the macro's own netlist, and the dump readers."""

import json
from pathlib import Path

import numpy as np
import pytest

from kbias import probe
from kbias.measure import MeasureError, flatten, total_w, units
from flatmacro import flat_macro

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["kb_core", "kb_ref", "kb_vkn", "kb_sink", "kb_vkp", "kb_src", "kb_startup", "kb_pd"]


@pytest.fixture(scope="module")
def found():
    files = [ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "kunzite_bias.spice"]
    return probe.groups(flatten(files, probe.TOP_LINE))


def test_reference_branch_is_mn1_alone(found):
    ref = found["ref"]
    # MN1 is two halves of 6/6: the K = 4 units of MN2 and the legs MNL1, MNL2 (two halves each) share
    # its gate (nb) and source but sit under other cascodes (drains pb, pbs) or on vkp
    assert units(ref) == 2 and total_w(ref) == pytest.approx(12.0)
    assert {d.d for d in ref} == {ref[0].d}
    for half in ref:
        assert half.g == "xdut.nb" and half.s == "0" and half.d != "xdut.nb"
        assert half.model == probe.NFET
        assert half.path.startswith("xdut.xcore.xref.")


def test_reference_found_through_its_cascode():
    files = [ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "kunzite_bias.spice"]
    devs = flatten(files, probe.TOP_LINE)
    ref = probe.groups(devs)["ref"]
    mid = ref[0].d
    # the cascode over MN1: drain nb, gate vkn, source = MN1's drain; no other device shares that net
    cas = [d for d in devs if d.d == "xdut.nb" and d.g == "xdut.vkn"]
    assert cas and {d.s for d in cas} == {mid}
    paths = {d.path for d in ref}
    others = [d for d in devs if d.g == "xdut.nb" and d.s == "0" and d.path not in paths]
    assert len(others) == 4 and all(d.d != mid for d in others)  # MNL1's and MNL2's halves


def test_write_probes_sums_a_groups_units(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    monkeypatch.chdir(tmp_path)
    cols = probe.write_probes(ROOT, cells, ["ref"], ["id", "vds"], "pp")
    # id: one column, the sum of MN1's two halves; vds: one column a half
    ids = [c for c in cols if c["param"] == "id"]
    assert len(ids) == 1 and ids[0]["vector"] == "pp_ref_id"
    assert len([c for c in cols if c["param"] == "vds"]) == 2
    dump = (tmp_path / "pp.dump.ngs").read_text().splitlines()
    halves = [c["vector"] for c in cols if c["param"] == "vds"]
    assert dump[1] == "let pp_ref_id = " + " + ".join(v.replace("[vds]", "[id]") for v in halves)
    assert dump[2] == "wrdata pp.txt pp_ref_id " + " ".join(halves)
    saved = (tmp_path / "pp.save.ngs").read_text()
    assert all(v.replace("[vds]", "[id]") in saved and v in saved for v in halves)


def test_every_output_has_its_own_mirror_and_cascode(found):
    for tag, n in (("snk", probe.N_SINK), ("src", probe.N_SRC)):
        mbs = [found[f"{tag}{k}_mb"] for k in range(n)]
        mds = [found[f"{tag}{k}_md"] for k in range(n)]
        # one mirror unit per output, equal to the input's; cascodes as wide as the input cascode
        assert all(units(m) == 1 for m in mbs)
        w_in = total_w(found[f"{tag}_in_mb"])
        assert all(total_w(m) == pytest.approx(w_in) for m in mbs)
        wc_in = total_w(found[f"{tag}_in_md"])
        assert all(total_w(m) == pytest.approx(wc_in) for m in mds)
        # no device is counted for two outputs
        paths = [d.path for g in mbs + mds for d in g]
        assert len(paths) == len(set(paths))
    assert found["snk3_md"][0].d == "isnk3"
    assert found["src2_md"][0].d == "isrc2"
    assert all(d.model == probe.PFET_LVT for d in found["src0_md"])


def test_missing_device_fails():
    files = [ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "kunzite_bias.spice"]
    devs = flatten(files, probe.TOP_LINE)
    halves = {d.path for d in probe.groups(devs)["ref"]}
    # without MN1
    with pytest.raises(MeasureError, match="ref"):
        probe.groups([d for d in devs if d.path not in halves])
    # without MN1's cascode
    with pytest.raises(MeasureError, match="ref"):
        probe.groups([d for d in devs if not (d.d == "xdut.nb" and d.g == "xdut.vkn")])


def _dump(tmp_path, cols, rows):
    prefix = str(tmp_path / "p")
    Path(prefix + ".json").write_text(json.dumps(cols))
    lines = []
    for r in rows:  # wrdata writes a scale column before each vector
        lines.append(" ".join(f"{0.1 * i:g} {v:g}" for i, v in enumerate(r)))
    Path(prefix + ".txt").write_text("\n".join(lines) + "\n")
    return prefix


def _cols(spec):
    return [{"group": g, "device": d, "param": p, "vector": f"@m.{d}[{p}]"} for g, d, p in spec]


def test_group_sum_and_margin_known_answer(tmp_path):
    cols = _cols([("ref", "a", "id"), ("ref", "b", "id"),
                  ("mb", "x", "vds"), ("mb", "x", "vdsat"), ("mb", "y", "vds"), ("mb", "y", "vdsat")])
    # two sweep points; device y has the smaller margin at point 0, x at point 1 (both orders)
    rows = [[2e-6, 3e-6, 0.20, 0.05, 0.12, 0.06],
            [1e-6, 1e-6, 0.10, 0.08, -0.30, 0.05]]
    c, v = probe.read_dump(_dump(tmp_path, cols, rows))
    assert probe.group_sum(c, v, "ref", "id") == pytest.approx([5e-6, 2e-6])
    # margins |vds| - |vdsat|: x 0.15, 0.02; y 0.06, 0.25 (a PMOS's negative vds counts by magnitude)
    assert probe.group_margin(c, v, "mb") == pytest.approx([0.06, 0.02])


def test_dump_errors(tmp_path):
    cols = _cols([("ref", "a", "id")])
    prefix = _dump(tmp_path, cols, [[1e-6], [2e-6]])
    Path(prefix + ".txt").write_text("0 1e-6\n0.1 garbage\n")
    with pytest.raises(MeasureError):
        probe.read_dump(prefix)
    Path(prefix + ".txt").write_text("0 1e-6 0 2e-6\n")  # more columns than the json names
    with pytest.raises(MeasureError):
        probe.read_dump(prefix)
    with pytest.raises(MeasureError):
        probe.read_dump(str(tmp_path / "missing"))
    c, v = probe.read_dump(_dump(tmp_path, cols, [[1e-6]]))
    with pytest.raises(MeasureError):
        probe.group_sum(c, v, "nothere", "id")
    with pytest.raises(MeasureError):
        probe.group_margin(c, v, "ref")  # no vds/vdsat columns


def test_write_probes_pattern_must_match(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    monkeypatch.chdir(tmp_path)
    cols = probe.write_probes(ROOT, cells, ["ref", "snk*_mb"], ["id"], "pp")
    groups = {c["group"] for c in cols}
    assert groups == {"ref", "snk_in_mb"} | {f"snk{k}_mb" for k in range(8)}
    assert (tmp_path / "pp.save.ngs").read_text().startswith("*ng_script\nset pp_save = ( ")
    with pytest.raises(MeasureError, match="no probe group"):
        probe.write_probes(ROOT, cells, ["nothing*"], ["id"], "pp")


def test_write_probes_reads_blocks_that_cells_lack(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    core = ["kb_core", "kb_ref", "kb_vkn", "kb_sink"]
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in core))
    files = probe.netlist_files(ROOT, cells)
    assert [f.name for f in files[2:]] == ["kb_pd.spice", "kb_src.spice", "kb_startup.spice", "kb_vkp.spice"]
    cols = probe.write_probes(ROOT, cells, ["ref", "src0_mb"], ["id"], "pp")
    assert {c["group"] for c in cols} == {"ref", "src0_mb"}
    # every block in cells.spice: nothing added
    cells.write_text("".join((ROOT / "ip" / f"{c}.spice").read_text() for c in CELLS))
    assert probe.netlist_files(ROOT, cells)[2:] == []
    # kb_core held without its parts fails
    cells.write_text((ROOT / "ip" / "kb_core.spice").read_text())
    with pytest.raises(MeasureError, match="unknown cell"):
        probe.write_probes(ROOT, cells, ["ref"], ["id"], "pp")
    with pytest.raises(MeasureError):
        probe.netlist_files(ROOT, tmp_path / "missing.spice")


def test_whole_macro_in_cells_is_the_only_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = flat_macro(tmp_path / "cells.spice")
    assert probe.netlist_files(ROOT, cells) == [cells]
    found = probe.groups(flatten([cells], probe.TOP_LINE))
    assert units(found["ref"]) == 2 and total_w(found["ref"]) == pytest.approx(12.0)
    assert {d.g for d in found["ref"]} == {"xdut.nb"}
    assert found["src3_md"][0].d == "isrc3" and found["snk7_md"][0].d == "isnk7"
    cols = probe.write_probes(ROOT, cells, ["ref", "src0_mb"], ["id"], "pp")
    assert {c["group"] for c in cols} == {"ref", "src0_mb"}


def test_flat_macro_with_fingers_either_way(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    straight = probe.groups(flatten([flat_macro(tmp_path / "a.spice")], probe.TOP_LINE))
    swapped = probe.groups(flatten([flat_macro(tmp_path / "b.spice", swap=True)], probe.TOP_LINE))
    assert set(swapped) == set(straight)
    for name, devs in straight.items():
        assert sorted(d.path for d in swapped[name]) == sorted(d.path for d in devs), name
        assert all(d.d == devs[0].d for d in swapped[name]), name
    flipped = [d for devs in swapped.values() for d in devs if d.flip]
    assert flipped and not any(d.flip for devs in straight.values() for d in devs)
    # a flipped unit enters the reference's sum with its sign turned
    probe.write_probes(ROOT, tmp_path / "b.spice", ["ref"], ["id"], "pp")
    line = (tmp_path / "pp.dump.ngs").read_text().splitlines()[1]
    ref = swapped["ref"]
    assert line.startswith("let pp_ref_id = ")
    for d in ref:
        assert (f"- {d.op('id')}" in line) == d.flip
