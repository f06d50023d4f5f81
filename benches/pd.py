# ============================================================================
# pd.py  Power-down leakage and floating-net figures
# ============================================================================
"""Probe and post script of benches/pd.spice.

    python3 benches/pd.py probe ROOT    (from the deck, in the run folder)
    python3 benches/pd.py               (signoff's post, with SIGNOFF_DIR set)

The probe lists every net inside the macro and writes pd.vars.ngs, pd.json and pd_start.sp (the
run's netlist with every such net started at {vic}, schematic or extracted names). The post reads
two runs (pd.hiTAG.txt, pd.loTAG.txt) of each case in CASES, the trim code and the enables' level,
each v(vdd), i(vsup), then the nets, and prints:

idd_na         supply current with PD high, mean over the last T_LAST, the largest run (nA)
float_mv       largest difference of any net between a case's two runs over their last T_LAST (mV)
idd_CASE_na    idd_na of that case's two runs alone (nA)

CASES          tag   trim code   enables
code0          ""    0           low
code15         15    15          high
code0_en1      0h    0           high
code15_en0     15l   15          low

No figure unless each run started from its state (every net within START_TOL of VDD in a hi run
and of 0 V in a lo run).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, flatten, read_table, bench_main  # noqa: E402
from kbias.nodeset import netlist_with  # noqa: E402
from kbias.probe import TOP_LINE, netlist_files  # noqa: E402

T_END     = 20e-6     # each run's length
T_LAST    = 1e-6      # end stretch over which the figures are read
START_TOL = 0.05      # first sample's distance from its starting state (V)
PREFIX    = "pd"
CASES     = {"code0": "", "code15": "15", "code0_en1": "0h", "code15_en0": "15l"}


def macro_nets(devices) -> list[str]:
    """Every net of the macro's kit devices that lies inside the macro (named xdut.*), sorted."""
    nets = set()
    for dev in devices:
        if not dev.path.startswith("xdut."):
            continue
        for n in (dev.d, dev.g, dev.s, dev.b):
            if n.startswith("xdut."):
                nets.add(n)
    if not nets:
        raise MeasureError("no net inside the macro found")
    return sorted(nets)


def start_cards(vecs: list[str]) -> list[str]:
    """One .ic card a net, each started at the deck's {vic}."""
    if not vecs:
        raise MeasureError("no net to start")
    return [f".ic {v}={{vic}}" for v in vecs]


def write_probe(root: Path, cells: Path, prefix: str = PREFIX, deck: Path = Path("run.sp")) -> list[str]:
    """Write PREFIX.vars.ngs (sets $nets), PREFIX.json (the nets) and PREFIX_start.sp (the deck's
    netlist with an .ic on every net); return the vectors."""
    devices = flatten(netlist_files(root, cells), TOP_LINE)
    vecs = [f"v({n})" for n in macro_nets(devices)]
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    Path(f"{prefix}_start.sp").write_text(netlist_with(deck.read_text(), start_cards(vecs)))
    Path(f"{prefix}.vars.ngs").write_text("*ng_script\nset nets = ( " + " ".join(vecs) + " )\n")
    Path(f"{prefix}.json").write_text(json.dumps({"nets": vecs}, indent=1))
    return vecs


def read_run(path: Path, nets: list[str]):
    """(t, vdd, idd, {net: values}) from one run's table (wrdata pairs: v(vdd), i(vsup), nets)."""
    n = 2 + len(nets)
    tab = read_table(path, ncols=2 * n)
    t = tab[:, 0]
    if not np.allclose(tab[:, 0::2], t[:, None], rtol=0, atol=1e-15):
        raise MeasureError(f"{path}: the time columns differ")
    return t, tab[:, 1], tab[:, 3], {name: tab[:, 5 + 2 * k] for k, name in enumerate(nets)}


def _last(t, y):
    k = t >= t[-1] - T_LAST
    if np.count_nonzero(k) < 2:
        raise MeasureError(f"record holds fewer than 2 samples in its last {T_LAST:g} s")
    return y[k]


def _check_run(label, t, vdd, v: dict, start: str):
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise MeasureError(f"{label}: time is not a strictly increasing record")
    if abs(t[0]) > 1e-12 or t[-1] < T_END - 1e-12:
        raise MeasureError(f"{label}: record covers {t[0]:g} .. {t[-1]:g} s, not 0 .. {T_END:g} s")
    rail = float(vdd[0])
    if not rail > 1.0:
        raise MeasureError(f"{label}: supply at {rail:g} V at the start")
    want = rail if start == "hi" else 0.0
    for name, y in v.items():
        if abs(y[0] - want) > START_TOL:
            raise MeasureError(f"{label}: {name} starts at {y[0]:.4g} V, not at {want:.4g} V "
                               "(no initial condition for it in the deck?)")


def figures(hi, lo) -> dict:
    """idd_na and float_mv from the two runs, each (t, vdd, idd, {net: values})."""
    t1, vdd1, i1, v1 = hi
    t2, vdd2, i2, v2 = lo
    if not v1:
        raise MeasureError("no nets")
    if set(v1) != set(v2):
        raise MeasureError("the two runs list different nets")
    _check_run("hi run", t1, vdd1, v1, "hi")
    _check_run("lo run", t2, vdd2, v2, "lo")
    idd = max(abs(float(np.mean(_last(t1, i1)))), abs(float(np.mean(_last(t2, i2)))))
    diff = 0.0
    for name in v1:
        a, b = _last(t1, v1[name]), _last(t2, v2[name])
        if a.size != b.size:
            a = np.interp(t2[t2 >= t2[-1] - T_LAST], t1, v1[name])
        diff = max(diff, float(np.max(np.abs(a - b))))
    return {"idd_na": idd * 1e9, "float_mv": diff * 1e3}


def post(folder: Path) -> dict:
    try:
        nets = json.loads((folder / f"{PREFIX}.json").read_text())["nets"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise MeasureError(f"{folder / (PREFIX + '.json')}: {exc}") from exc
    if not isinstance(nets, list) or not nets:
        raise MeasureError(f"{PREFIX}.json: no nets")
    cases = {}
    for case, tag in CASES.items():
        hi = read_run(folder / f"{PREFIX}.hi{tag}.txt", nets)
        lo = read_run(folder / f"{PREFIX}.lo{tag}.txt", nets)
        cases[case] = figures(hi, lo)
    return worst_case(cases)


def worst_case(cases: dict) -> dict:
    """idd_na and float_mv, the largest over the cases, and each case's idd (case -> figures)."""
    if not cases:
        raise MeasureError("no case's runs")
    out = {"idd_na": max(f["idd_na"] for f in cases.values()),
           "float_mv": max(f["float_mv"] for f in cases.values())}
    for case, f in cases.items():
        out[f"idd_{case}_na"] = f["idd_na"]
    return out


def main(argv: list[str]) -> int:
    return bench_main(argv, "pd", post, write_probe, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
