# ============================================================================
# probe.py  Device probes found by their nets, for the decks
# ============================================================================
"""Device probes for the bench decks, run in the run folder on the simulated netlist (cells.spice):

    shell python3 $ROOT/kbias/probe.py $ROOT GROUPS PARAMS PREFIX
    source PREFIX.save.ngs      sets PREFIX_save to the devices' vectors
    save all $PREFIX_save       in the deck itself, before each analysis
    ... analysis ...
    source PREFIX.dump.ngs      writes PREFIX.txt, one column pair per device value

GROUPS are group names of groups() (shell patterns allowed), PARAMS BSIM values (id, vds, vdsat), each
list joined by '+' or ','. PREFIX.json names every column; a group's id is one column, the sum over its
units. A group that finds no device fails.
"""
from __future__ import annotations

import fnmatch
import json
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import Device, MeasureError, find, flatten, read_table  # noqa: E402

N_SINK = 8
N_SRC = 4
PINS = [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]
TRIM_PINS = ["trim0", "trim1", "trim2", "trim3"]
EN_PINS = [f"{pin}_en" for pin in PINS]
TOP_LINE = "xdut vdd 0 pd " + " ".join(PINS + TRIM_PINS + EN_PINS) + " kunzite_bias"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"


def _exact(devices: list[Device], model: str) -> list[Device]:
    return [d for d in devices if d.model == model]


def _one_net(devs: list[Device], what: str, attr: str) -> str:
    nets = {getattr(d, attr) for d in devs}
    if len(nets) != 1:
        raise MeasureError(f"{what}: expected one {attr} net, found {sorted(nets)}")
    return nets.pop()


def _need(devs: list[Device], what: str) -> list[Device]:
    if not devs:
        raise MeasureError(f"no device found for {what}")
    return devs


def groups(devices: list[Device]) -> dict[str, list[Device]]:
    """The macro's devices of interest, by group name, each found by its nets.

    ref          MN1, the reference branch's NMOS, a one-VGS input: g = nb, s = vss, d = the source of
                 its cascode (g = vkn, d = nb); all its units
    snk_in_mb    MA, the sink input's mirror device: g = nbs, s = vss, d = the source of MC
    snk_in_md    MC, the sink input's cascode: g = vkn, d = nbs
    snkK_mb      MB of sink K: g = nbs, s = vss, d = the source of sink K's cascode
    snkK_md      MD of sink K: d = pin isnkK (its gate is the output's own, switched from vkn)
    src_in_mb, src_in_md, srcK_mb, srcK_md   the same for the source bank (g = pbs / vkp, s = vdd);
                 a source's MB_p may reach its cascode through a standard-Vt blocker (its fingers)

    Each device comes with its drain named as above; flip marks an extracted finger whose drain and
    source were listed the other way, whose id ngspice reports negated.
    """
    n = _exact(devices, NFET)
    p = _exact(devices, PFET)
    plvt = _exact(devices, PFET_LVT)
    out: dict[str, list[Device]] = {}
    ref_cas = _need(find(n, d="xdut.nb", g="xdut.vkn"), "ref's cascode (MNC1: d = nb, g = vkn)")
    ref_mid = _one_net(ref_cas, "ref's cascode", "s")
    out["ref"] = _need(find(n, d=ref_mid, g="xdut.nb", s="0"),
                       "ref (MN1: g = nb, s = vss, d = the source of its cascode)")

    def bank(tag, mirrors, cascodes, in_net, gate_m, gate_c, rail, pins):
        md_in = _need(find(cascodes, g=gate_c, d=in_net), f"{tag}_in_md")
        mid = _one_net(md_in, f"{tag}_in_md", "s")
        out[f"{tag}_in_md"] = md_in
        out[f"{tag}_in_mb"] = _need(find(mirrors, g=gate_m, s=rail, d=mid), f"{tag}_in_mb")
        for k, pin in enumerate(pins):
            md = _need(find(cascodes, d=pin), f"{tag}{k}_md")
            mid = _one_net(md, f"{tag}{k}_md", "s")
            out[f"{tag}{k}_md"] = md
            mb = find(mirrors, g=gate_m, s=rail, d=mid)
            if not mb:
                blocker = [dev for dev in find(mirrors, d=mid) if dev.g != gate_m]
                if blocker:
                    far = _one_net(blocker, f"{tag}{k}'s blocker", "s")
                    mb = find(mirrors, g=gate_m, s=rail, d=far)
            out[f"{tag}{k}_mb"] = _need(mb, f"{tag}{k}_mb")

    bank("snk", n, n, "xdut.nbs", "xdut.nbs", "xdut.vkn", "0", PINS[:N_SINK])
    bank("src", p, plvt, "xdut.pbs", "xdut.pbs", "xdut.vkp", "vdd", PINS[N_SINK:])
    return out


def _names(path: Path, pattern: str) -> set[str]:
    try:
        text = Path(path).read_text().lower()
    except OSError as exc:
        raise MeasureError(f"{path}: {exc}") from exc
    return set(re.findall(pattern, text, re.MULTILINE))


def netlist_files(root: Path, cells: Path) -> list[Path]:
    """cells.spice, the top level, and the file of every top-level block that cells.spice lacks.

    A configuration that lists only some cells leaves the others to the deck's own includes. Where
    cells.spice holds kunzite_bias itself (the whole macro drawn and extracted), it is the only file."""
    top = root / "ip" / "kunzite_bias.spice"
    in_cells = _names(cells, r"^\s*\.subckt\s+(\S+)")
    if "kunzite_bias" in in_cells:
        return [cells]
    held = in_cells | _names(top, r"^\s*\.subckt\s+(\S+)")
    used = _names(top, r"^\s*x\S*\s.*?\s(kb_\w+)\s*$")
    return [cells, top] + [root / "ip" / f"{name}.spice" for name in sorted(used - held)]


def write_probes(root: Path, cells: Path, group_names: list[str], params: list[str],
                 prefix: str) -> list[dict]:
    """Write PREFIX.save.ngs, PREFIX.dump.ngs and PREFIX.json; return the column list."""
    devices = flatten(netlist_files(root, cells), TOP_LINE)
    found = groups(devices)
    cols = []
    names = []
    for pattern in group_names:
        hits = [g for g in found if fnmatch.fnmatchcase(g, pattern)]
        if not hits:
            raise MeasureError(f"no probe group matches {pattern!r}; known: {sorted(found)}")
        names += [g for g in hits if g not in names]
    saved = []
    sums = []
    base = Path(prefix).name
    for g in names:
        for prm in params:
            vectors = [dev.op(prm) for dev in found[g]]
            saved += vectors
            if prm == "id":
                # A device split into parallel units (MN1's halves) is one current: its units are
                # summed in the deck, so the dump keeps one column a group.
                name = f"{base}_{g}_id"
                terms = "".join(f" {'-' if d.flip else '+'} {v}" for d, v in zip(found[g], vectors))
                sums.append(f"let {name} = {terms.removeprefix(' + ')}")
                cols.append({"group": g, "device": "+".join(d.path for d in found[g]),
                             "param": prm, "vector": name})
            else:
                cols += [{"group": g, "device": d.path, "param": prm, "vector": v}
                         for d, v in zip(found[g], vectors)]
    var = f"{base}_save"
    dump = "".join(line + "\n" for line in sums)
    Path(f"{prefix}.save.ngs").write_text(f"*ng_script\nset {var} = ( {' '.join(saved)} )\n")
    Path(f"{prefix}.dump.ngs").write_text(f"*ng_script\n{dump}wrdata {prefix}.txt "
                                          f"{' '.join(c['vector'] for c in cols)}\n")
    Path(f"{prefix}.json").write_text(json.dumps(cols, indent=1))
    return cols


def read_dump(prefix: str) -> tuple[list[dict], "object"]:
    """The columns of PREFIX.json and the values of PREFIX.txt (rows: sweep points; one column each)."""
    try:
        cols = json.loads(Path(f"{prefix}.json").read_text())
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{prefix}.json: {exc}") from exc
    tab = read_table(f"{prefix}.txt", ncols=2 * len(cols))
    return cols, tab[:, 1::2]


def group_sum(cols, values, group: str, param: str):
    """Sum over the units of one group of one value, per sweep point (e.g. the reference current)."""
    idx = [i for i, c in enumerate(cols) if c["group"] == group and c["param"] == param]
    if not idx:
        raise MeasureError(f"no column for {group}[{param}]")
    return values[:, idx].sum(axis=1)


def group_margin(cols, values, group: str):
    """Least |vds| - |vdsat| over the units of one group, per sweep point (V)."""
    out = None
    for dev in sorted({c["device"] for c in cols if c["group"] == group}):
        get = {c["param"]: i for i, c in enumerate(cols) if c["group"] == group and c["device"] == dev}
        if "vds" not in get or "vdsat" not in get:
            raise MeasureError(f"{group} {dev}: needs vds and vdsat columns")
        m = abs(values[:, get["vds"]]) - abs(values[:, get["vdsat"]])
        out = m if out is None else np.minimum(out, m)
    if out is None:
        raise MeasureError(f"no device in group {group}")
    return out


def split_list(text: str) -> list[str]:
    """A command-line list joined by '+' or ','; an empty item is an error."""
    items = text.replace("+", ",").split(",")
    if any(not i for i in items):
        raise MeasureError(f"empty item in the list {text!r}")
    return items


def main(argv: list[str]) -> int:
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    root, group_list, param_list, prefix = Path(argv[1]), argv[2], argv[3], argv[4]
    try:
        write_probes(root, Path("cells.spice"), split_list(group_list), split_list(param_list), prefix)
    except MeasureError as exc:
        print(f"probe: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
