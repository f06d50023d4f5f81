# ============================================================================
# results.py  README results table from a run's figures
# ============================================================================
"""The README's results table from one `signoff run`'s figures:

    python3 -m kbias.results build/signoff/kunzite_bias/spec/values.csv [--schematic VALUES_CSV]
    python3 -m kbias.results build/signoff/kunzite_bias/spec/values.csv --datasheet
    python3 -m kbias.results build/signoff/kunzite_bias.sim.match/spec/values.csv --match

Reads the run's values.csv (row, where, value, unit, netlist), the locked limits
(signoff/kunzite_bias.limits.toml) and the configuration's own rows (signoff/kunzite_bias.toml) and prints a markdown table: each row's limit, its figure at each of
the five locked corners, its worst figure and corner (the largest for a row with a maximum, the least
for a row with a minimum) and whether that worst meets the limit. A mismatch row (one figure over its
seeds) shows its single figure under tt. With --schematic, the worst figure of a second run (the
schematic of every block) stands beside it, and a last column names the netlist that the sign-off
judged: the macro extracted (the model row: the model against it). With --datasheet it prints the
datasheet's form instead: each row's condition (the limits' about), limit, worst figure and corner,
status and source. With --match it reads a match run over several corners (each figure's where is
"CORNER, sigma/mean of N samples") and prints each mismatch row's figure at every corner, its worst
and the seed count. It judges nothing for sign-off: the run's own verdict does.
A missing file, a row that the limits do not know, or a value that is not a finite number fails.
"""
from __future__ import annotations

import csv
import math
import sys
import tomllib
from pathlib import Path

from kbias.measure import MeasureError, least, worst

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kunzite_bias.limits.toml"
CONFIG = ROOT / "signoff" / "kunzite_bias.toml"


def load_rows(limits: Path = LIMITS, config: Path = CONFIG) -> dict:
    """The locked limits with the configuration's own rows added to their spec list."""
    rows = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(config).read_text()).get("spec", [])
    names = {s["name"] for s in rows["spec"]}
    clash = sorted(names & {s["name"] for s in own})
    if clash:
        raise MeasureError(f"rows in both the limits and the configuration: {clash}")
    rows["spec"] = rows["spec"] + own
    return rows


def read_figures(path: Path) -> tuple[list[str], dict[str, dict[str, float]]]:
    """(rows in file order, figures[row][where]) from a values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise MeasureError(f"{path}: {exc.strerror}") from exc
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError(f"{path}: no header with row, where, value")
    order: list[str] = []
    figs: dict[str, dict[str, float]] = {}
    for k, r in enumerate(reader, start=2):
        try:
            v = float(r["value"])
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"{path}:{k}: value {r['value']!r} is not a number") from exc
        if not math.isfinite(v) or not r["row"] or not r["where"]:
            raise MeasureError(f"{path}:{k}: garbled line")
        if r["row"] not in figs:
            order.append(r["row"])
            figs[r["row"]] = {}
        figs[r["row"]][r["where"]] = v
    if not order:
        raise MeasureError(f"{path}: no figures")
    return order, figs


def worst_of(fig: dict[str, float], is_max: bool) -> tuple[str, float]:
    """(where, value) of the worst figure: the largest for a maximum, the least for a minimum."""
    return worst(fig) if is_max else least(fig)


def _fmt(v: float) -> str:
    return f"{v:.3g}"


def _worst_cell(fig: dict[str, float], s: dict, corners: list[str]) -> tuple[float, str]:
    if "corners" in s and set(fig) <= set(corners):
        # a row that holds at some corners only is read there (a run of every corner prints it at all)
        fig = {c: v for c, v in fig.items() if c in s["corners"]}
    if not set(fig) <= set(corners):
        # a mismatch row: its figure at tt, where a run of several corners printed one at each
        at_tt = {w: v for w, v in fig.items() if w.partition(",")[0] == "tt"}
        fig = at_tt or fig
    where, v = worst_of(fig, "max" in s)
    if set(fig) <= set(corners):
        return v, where
    return v, f"tt, {s.get('samples', '?')} seeds"       # a mismatch row: one figure over its seeds


def _row(spec: dict, name: str) -> tuple[dict, bool, float, str]:
    """(row, is_max, bound, ' unit') of a row of the limits."""
    if name not in spec:
        raise MeasureError(f"row {name} is not in the limits")
    s = spec[name]
    is_max = "max" in s
    return s, is_max, s["max"] if is_max else s["min"], f" {s['unit']}" if s.get("unit") else ""


def _status(v: float, s: dict, is_max: bool, bound: float) -> str:
    ok = v <= bound if is_max else v >= bound
    return ("met" if ok else "missed") + (" (stretch)" if s.get("stretch") else "")


def table(order: list[str], figs: dict[str, dict[str, float]], limits: dict,
          schematic: dict[str, dict[str, float]] | None = None) -> str:
    spec = {s["name"]: s for s in limits["spec"]}
    corners = [c["name"] for c in limits["corner"]]
    extra = " schematic worst (corner) | judged on |" if schematic is not None else ""
    out = ["| row | limit | " + " | ".join(corners) + " | worst (corner) | status |" + extra,
           "|---|---|" + "---|" * len(corners) + "---|---|" + ("---|---|" if extra else "")]
    for name in order:
        s, is_max, bound, unit = _row(spec, name)
        fig = figs[name]
        where, v = worst_of(fig, is_max)
        if set(fig) <= set(corners):
            cells = [_fmt(fig[c]) if c in fig else "" for c in corners]
            at = where
        else:                      # a mismatch row: one figure over its seeds
            cells = [_fmt(v)] + [""] * (len(corners) - 1)
            at = f"tt, {s.get('samples', '?')} seeds"
        status = _status(v, s, is_max, bound)
        row = (f"| {name} | {'<=' if is_max else '>='} {bound:g}{unit} | " + " | ".join(cells)
               + f" | {_fmt(v)} ({at}) | {status} |")
        if schematic is not None:
            judged = "model against extracted" if s.get("figure", "").startswith("model.") else "extracted"
            if name in schematic:
                sv, sat = _worst_cell(schematic[name], s, corners)
                row += f" {_fmt(sv)} ({sat}) | {judged} |"
            else:
                row += f" | {judged} |"
        out.append(row)
    return "\n".join(out) + "\n"


def datasheet_table(order: list[str], figs: dict[str, dict[str, float]], limits: dict) -> str:
    """The datasheet's form: row, condition, limit, worst (corner), status, source."""
    spec = {s["name"]: s for s in limits["spec"]}
    corners = [c["name"] for c in limits["corner"]]
    out = ["| row | condition | limit | worst | at | status | from |", "|---|---|---|---|---|---|---|"]
    for name in order:
        s, is_max, bound, unit = _row(spec, name)
        v, at = _worst_cell(figs[name], s, corners)
        status = _status(v, s, is_max, bound)
        source = ("model against the macro extracted" if s.get("figure", "").startswith("model.")
                  else "the macro extracted")
        out.append(f"| {name} | {s.get('about', '')} | {'<=' if is_max else '>='} {bound:g}{unit} | "
                   f"{_fmt(v)}{unit} | {at} | {status} | {source} |")
    return "\n".join(out) + "\n"


def match_by_corner(figs: dict[str, dict[str, float]], corners: list[str]) -> tuple[dict, int]:
    """({row: {corner: figure}}, seeds) from a mismatch run at several corners.

    Each where must read "CORNER, sigma/mean of N samples" with a locked corner and one N for the run."""
    out: dict[str, dict[str, float]] = {}
    seeds = set()
    for name, fig in figs.items():
        for where, v in fig.items():
            corner, sep, rest = where.partition(", ")
            words = rest.split()
            if (not sep or corner not in corners or len(words) != 4 or words[:2] != ["sigma/mean", "of"]
                    or words[3] != "samples" or not words[2].isdigit()):
                raise MeasureError(f"{name}: {where!r} is not 'CORNER, sigma/mean of N samples'")
            seeds.add(int(words[2]))
            out.setdefault(name, {})[corner] = v
    if len(seeds) != 1:
        raise MeasureError(f"the figures come from different seed counts: {sorted(seeds)}")
    return out, seeds.pop()


def match_table(order: list[str], figs: dict[str, dict[str, float]], limits: dict) -> str:
    """Each mismatch row at every corner of a match run, its worst (corner) and status at its limit."""
    spec = {s["name"]: s for s in limits["spec"]}
    corners = [c["name"] for c in limits["corner"]]
    by_corner, seeds = match_by_corner(figs, corners)
    out = [f"| row | limit | " + " | ".join(corners) + f" | worst (corner, {seeds} seeds) | status |",
           "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name in order:
        s, is_max, bound, unit = _row(spec, name)
        fig = by_corner[name]
        where, v = worst_of(fig, is_max)
        cells = [_fmt(fig[c]) if c in fig else "" for c in corners]
        out.append(f"| {name} | {'<=' if is_max else '>='} {bound:g}{unit} | " + " | ".join(cells)
                   + f" | {_fmt(v)} ({where}) | {_status(v, s, is_max, bound)} |")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: python3 -m kbias.results VALUES_CSV [--schematic VALUES_CSV | --datasheet | --match]"
    if not (len(argv) == 1 or (len(argv) == 3 and argv[1] == "--schematic")
            or (len(argv) == 2 and argv[1] in ("--datasheet", "--match"))):
        print(usage, file=sys.stderr)
        return 2
    try:
        order, figs = read_figures(Path(argv[0]))
        limits = load_rows()
        if len(argv) == 2:
            form = match_table if argv[1] == "--match" else datasheet_table
            print(form(order, figs, limits), end="")
            return 0
        schematic = read_figures(Path(argv[2]))[1] if len(argv) == 3 else None
        print(table(order, figs, limits, schematic), end="")
    except MeasureError as exc:
        print(f"kbias.results: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
