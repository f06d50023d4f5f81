# ============================================================================
# trimsize.py  The trim's range, step and switch sizing check
# ============================================================================
"""The trim's sizing step: python3 -m kbias.trimsize [--out docs/trim-sizing.md]

It simulates, on the macro as in ip/ (schematic, start-up in, twelve pins held at 0.9 V, kbias.size's
operating point, which ngspice reaches by gmin stepping; a point below 1.25 uA is a failure):

  A. the reference current at every code 0..15 at 27 C and 1.8 V, at process tt, ss and ff with res
     low, typical and high (nine combinations);
  B. the reference current at the reset code over SEEDS mismatch seeds at tt, 27 C (the kit's
     mismatch switch on, fixed seeds 1..SEEDS), for its sigma: once with the resistors' mismatch
     set to zero (the budget's figure: MN1 against MN2, MP1 against MP2, the other transistors'
     share being small), once with every device mismatched;
  C. at each locked corner, one trim switch (kb_ref_sw) conducting, its gate at the corner's supply,
     its source 70 mV above vss (about where RS's lower nodes sit), 1 mV across; and one unit segment.

and judges the range against the budgets: a die 3 sigma off at any of the nine combinations must be
reachable (margin of at least MARGIN_STEPS steps at each end of the code range), every step the same
sign and at most STEP_MAX of current, and the switch's on-resistance under a tenth of a unit.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kbias import size
from kbias.measure import MeasureError, read_values
from kbias.trim import RESET_CODE

ROOT = Path(__file__).resolve().parent.parent
I_TARGET     = 5e-6
T_TEST       = 27.0
VDD_TEST     = 1.8
PROCESSES    = ("tt", "ss", "ff")
RESISTORS    = ("low", "nom", "high")
CODES        = range(16)
SEEDS        = 40
N_SIGMA      = 3.0
STEP_MAX     = 0.05          # of current, every step
MARGIN_STEPS = 1.0           # at each end of the code range
RON_FRACTION = 0.1           # of the smallest segment
V_SOURCE     = 0.07          # switch source above vss (V)
JOBS         = 6


# ---------------------------------------------------------------- measurements

def steps(currents) -> np.ndarray:
    """Each step between neighbouring codes, as a fraction of the current at the lower code
    (positive when the current falls as the code rises)."""
    i = np.asarray(currents, dtype=float)
    if i.ndim != 1 or i.size < 2:
        raise MeasureError(f"need a current for each code, got {i.shape}")
    if not np.all(np.isfinite(i)) or np.any(i <= 0):
        raise MeasureError("a code's current is not a positive number")
    return 1.0 - i[1:] / i[:-1]


def margins(currents, sigma: float, n_sigma: float = N_SIGMA, target: float = I_TARGET) -> tuple[float, float]:
    """Margins, in steps, left at the two ends of the code range for a die n_sigma off.

    low end: the die n_sigma below, at code 0 (it needs the least RS);
    high end: the die n_sigma above, at the last code. A margin below zero means that die stays
    outside 5 uA by that many end steps."""
    i = np.asarray(currents, dtype=float)
    s = steps(i)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise MeasureError(f"sigma must be a number at least 0, got {sigma}")
    lo = math.log(i[0] * (1 - n_sigma * sigma) / target) / -math.log(1 - s[0])
    hi = math.log(target / (i[-1] * (1 + n_sigma * sigma))) / -math.log(1 - s[-1])
    return lo, hi


def sigma_of(values) -> float:
    """Sample sigma over mean of the seeds' currents."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 3:
        raise MeasureError(f"need at least 3 seeds, got {v.size}")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise MeasureError("a seed's current is not a positive number")
    return float(np.std(v, ddof=1) / np.mean(v))


# ---------------------------------------------------------------- decks

def trim_sources(code: int) -> str:
    """The trim pins at code, each from a bench source through 1 kOhm."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} is outside 0..15")
    out = []
    for b in range(4):
        level = "{vdd}" if code >> b & 1 else "0"
        out += [f"vtrim{b} tdrv{b} 0 {level}", f"rtrim{b} tdrv{b} trim{b} 1k"]
    return "\n".join(out) + "\n"


# the kit's res_high_po mismatch coefficients (body and head)
RES_MISMATCH = ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head")


def deck_code(c: dict, code: int, seed: int | None = None, resistors: bool = True) -> str:
    """kbias.size's macro operating point at code; with a seed, every transistor mismatched, and
    the resistors too unless resistors is False."""
    d = size.deck_macro(c, True)
    reset = "xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset\n"
    if d.count(reset) != 1:
        raise MeasureError("kbias.size's macro deck has no kb_trim_reset instance")
    d = d.replace(reset, trim_sources(code))
    if seed is not None:
        d = d.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", 1)
        extra = "" if resistors else "".join(f".param {p}=0\n" for p in RES_MISMATCH)
        d = d.replace(f".temp {c['temp']}", f".option seed={seed}\n{extra}.temp {c['temp']}", 1)
    return d


def switch_lines() -> tuple[str, str]:
    """kb_ref_sw's subckt text and the unit segment's instance line, read from ip/kb_ref.spice."""
    text = (ROOT / "ip" / "kb_ref.spice").read_text()
    m = re.search(r"^\.subckt kb_ref_sw .*?^\.ends kb_ref_sw\s*$", text, re.M | re.S | re.I)
    if not m:
        raise MeasureError("ip/kb_ref.spice has no kb_ref_sw subckt")
    unit = re.search(r"^XRT0A\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\s+w=\S+\s+l=\S+)", text, re.M)
    if not unit:
        raise MeasureError("ip/kb_ref.spice has no unit segment XRT0A")
    return m.group(0), unit.group(1)


def deck_switch(c: dict) -> str:
    sw, unit = switch_lines()
    return (f"* kbias.trimsize: switch and unit at {c['name']}\n" + size.header(c) + sw + "\n"
            + "vg g 0 {vdd}\nvs s 0 " + f"{V_SOURCE}\nvd d s 1m\nxsw d g s 0 kb_ref_sw\n"
            + f"vr a 0 10m\nxu a 0 0 {unit}\n"
            + ".control\nset num_threads=1\nop\nlet ron = 1m/(-i(vd))\nlet ru = 10m/(-i(vr))\n"
            + "print ron ru > values.txt\n.endc\n.end\n")


# ---------------------------------------------------------------- runs

def _iref(folder: Path, text: str) -> float:
    size.run_deck(folder, text)
    i = float(read_values(folder / "values.txt")["iref"])
    if not i > 0.5 * I_TARGET * 0.5:
        raise MeasureError(f"{folder}: reference current {i:g} A, the macro does not conduct")
    return i


def simulate(build: Path) -> dict:
    test = [dict(name=f"{p}_{r}", process=p, vdd=VDD_TEST, temp=T_TEST, res=r, cap=r)
            for p in PROCESSES for r in RESISTORS]
    tt = dict(name="tt", process="tt", vdd=VDD_TEST, temp=T_TEST)
    jobs = [(c, code, None, True) for c in test for code in CODES]
    jobs += [(tt, RESET_CODE, s, r) for r in (False, True) for s in range(1, SEEDS + 1)]

    def one(job):
        c, code, seed, r = job
        sub = f"{c['name']}/code{code}" if seed is None else f"seeds_{'all' if r else 'mos'}/{seed}"
        return job, _iref(build / sub, deck_code(c, code, seed, r))

    with ThreadPoolExecutor(JOBS) as ex:
        done = list(ex.map(one, jobs))
    table = {c["name"]: np.zeros(len(CODES)) for c in test}
    seeds = {False: [], True: []}
    for (c, code, seed, r), i in done:
        if seed is None:
            table[c["name"]][code] = i
        else:
            seeds[r].append(i)

    switch = {}
    for c in size.corners():
        f = build / "switch" / c["name"]
        size.run_deck(f, deck_switch(c))
        v = read_values(f / "values.txt")
        switch[c["name"]] = (float(v["ron"]), float(v["ru"]))
    return {"table": table, "seeds": np.array(seeds[False]), "seeds_all": np.array(seeds[True]),
            "switch": switch}


# ---------------------------------------------------------------- report

def report(res: dict, cmd: str) -> tuple[str, dict]:
    sigma = sigma_of(res["seeds"])
    sigma_all = sigma_of(res["seeds_all"])
    rows, worst = [], {"step_max": 0.0, "step_min": 1.0, "margin_lo": math.inf, "margin_hi": math.inf,
                       "monotonic": True}
    for name, i in res["table"].items():
        s = steps(i)
        lo, hi = margins(i, sigma)
        worst["step_max"] = max(worst["step_max"], float(s.max()))
        worst["step_min"] = min(worst["step_min"], float(s.min()))
        worst["monotonic"] &= bool(np.all(s > 0))
        worst["margin_lo"] = min(worst["margin_lo"], lo)
        worst["margin_hi"] = min(worst["margin_hi"], hi)
        near = int(np.argmin(np.abs(i - I_TARGET)))
        rows.append(f"| {name} | {i[0] * 1e6:.3f} | {i[RESET_CODE] * 1e6:.3f} | {i[-1] * 1e6:.3f} | {near} | "
                    f"{s.max() * 100:.2f} | {s.min() * 100:.2f} | {lo:+.2f} | {hi:+.2f} |")
    ron_rows, worst_ron = [], 0.0
    for name, (ron, ru) in res["switch"].items():
        worst_ron = max(worst_ron, ron / ru)
        ron_rows.append(f"| {name} | {ron:.1f} | {ru:.1f} | {ron / ru:.3f} |")
    worst["ron_over_unit"] = worst_ron
    worst["sigma"] = sigma
    worst["sigma_all"] = sigma_all
    lines = [
        "# Trim sizing",
        "",
        f"Generated by `{cmd}` (kbias/trimsize.py) on the schematic of ip/; not a sign-off run.",
        "",
        "## 1. Current against code at 27 C",
        "",
        f"The table gives the reference current (MN1's drain) at 1.8 V and 27 C at the codes 0, {RESET_CODE} (reset)",
        "and 15, the code nearest 5 uA, the largest and smallest step, and the margin in steps left at "
        f"each end of the code range for a die {N_SIGMA:g} sigma off (low end: the die "
        f"{N_SIGMA:g} sigma below at code 0; high end: {N_SIGMA:g} sigma above at code 15).",
        "",
        f"| process, res | code 0 (uA) | code {RESET_CODE} (uA) | code 15 (uA) | nearest | step max (%) | step min (%) | margin low | margin high |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## 2. Mismatch of the reference",
        "",
        f"Over {len(res['seeds'])} seeds (1 to {len(res['seeds'])}) at tt, 27 C, reset code, every "
        f"transistor mismatched and the resistors not, the reference current's sigma is {sigma * 100:.2f} % "
        f"of its mean ({np.mean(res['seeds']) * 1e6:.3f} uA); section 1 uses it. With the resistors "
        f"mismatched too (RS and the trim units), the same seeds give {sigma_all * 100:.2f} % "
        f"(mean {np.mean(res['seeds_all']) * 1e6:.3f} uA).",
        "",
        "## 3. Switch against unit segment",
        "",
        f"One kb_ref_sw conducting (gate at the corner's supply, source {V_SOURCE * 1e3:.0f} mV above vss) "
        "against one unit segment, at each locked corner.",
        "",
        "| corner | Ron (ohm) | unit (ohm) | Ron / unit |",
        "|---|---|---|---|",
        *ron_rows,
        "",
        "## 4. Against the budgets",
        "",
        "The budgets and the figures of this run are listed below.",
        "",
        "| budget | limit | figure |",
        "|---|---|---|",
        f"| every step the same sign | yes | {'yes' if worst['monotonic'] else 'no'} |",
        f"| largest step | at most {STEP_MAX * 100:g} % | {worst['step_max'] * 100:.2f} % |",
        f"| margin at the low end | at least {MARGIN_STEPS:g} step | {worst['margin_lo']:+.2f} |",
        f"| margin at the high end | at least {MARGIN_STEPS:g} step | {worst['margin_hi']:+.2f} |",
        f"| switch Ron over a unit | under {RON_FRACTION:g} | {worst_ron:.3f} |",
        "",
    ]
    return "\n".join(lines), worst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "docs" / "trim-sizing.md"))
    ap.add_argument("--build", default=str(ROOT / "build" / "trimsize"))
    argv = sys.argv[1:] if argv is None else argv
    a = ap.parse_args(argv)
    try:
        res = simulate(Path(a.build))
        text, _ = report(res, " ".join(["python3 -m kbias.trimsize"] + argv))
    except MeasureError as exc:
        print(f"kbias.trimsize: {exc}", file=sys.stderr)
        return 1
    print(text)
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
