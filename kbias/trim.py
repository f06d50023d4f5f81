# ============================================================================
# trim.py  Trim code search, code table and its figures
# ============================================================================
"""The tester's trim search and the figures of the code table.

A set bit puts its segment into RS, so the output current falls as the code rises. The search is
successive approximation from the top bit: a bit is kept while the current stays at or above the
target; one check point at code + 1 then picks the nearer of the two codes.

Every function raises MeasureError on a missing, short or garbled input or a non-finite current.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Callable

import numpy as np

from kbias.measure import MeasureError, _number

I_TARGET = 5e-6
BITS = (8, 4, 2, 1)
N_CODES = 16
RESET_CODE = 6

Point = tuple[int, float]


# ------------------------------------------------------------------ search

def _current(value: float, code: int) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"the current at code {code} is not finite: {value}")
    return value


def next_code(history: list[Point], target: float = I_TARGET) -> int | None:
    """The next code to measure after the points of history, or None when the search is done.

    Points: the four bit trials, the check at code + 1 (not when code is 15), and the found code
    itself only when no bit was kept, since code 0 is never a trial.
    """
    code, k = 0, 0
    for bit in BITS:
        trial = code | bit
        if k == len(history):
            return trial
        if history[k][0] != trial:
            raise MeasureError(f"point {k} is at code {history[k][0]}, the search wants {trial}")
        if _current(history[k][1], trial) >= target:
            code = trial
        k += 1
    wanted = []
    if code < N_CODES - 1:
        wanted.append(code + 1)
    if code == 0:
        wanted.append(0)
    for want in wanted:
        if k == len(history):
            return want
        if history[k][0] != want:
            raise MeasureError(f"point {k} is at code {history[k][0]}, the search wants {want}")
        _current(history[k][1], want)
        k += 1
    if k != len(history):
        raise MeasureError(f"{len(history)} points, the search takes {k}")
    return None


def found_code(history: list[Point], target: float = I_TARGET) -> tuple[int, float]:
    """The code of a finished search and its current: the bits kept, then the nearer of code and
    code + 1 to the target (code on a tie). The current is the last one measured at that code."""
    if next_code(history, target) is not None:
        raise MeasureError(f"the search is not finished after {len(history)} points")
    code = 0
    for (trial, amps), bit in zip(history, BITS):
        if amps >= target:
            code = trial
    last = {c: a for c, a in history}
    if code + 1 in last and abs(last[code + 1] - target) < abs(last[code] - target):
        code += 1
    return code, float(last[code])


def search(measure: Callable[[int], float], target: float = I_TARGET) -> tuple[int, float, list[Point]]:
    """Run the search on measure(code) -> current; returns the code, its current and the points."""
    history: list[Point] = []
    while (code := next_code(history, target)) is not None:
        history.append((code, _current(measure(code), code)))
    code, amps = found_code(history, target)
    return code, amps, history


# ------------------------------------------------------------------ figures

def dev_pct(amps: float, target: float = I_TARGET) -> float:
    """Signed deviation from the target, in percent."""
    amps = float(amps)
    if not math.isfinite(amps):
        raise MeasureError(f"current is not finite: {amps}")
    return (amps - target) / target * 100.0


def worst_output(currents: dict[str, float], target: float = I_TARGET) -> tuple[str, float]:
    """The output furthest from the target and its |deviation| in percent (the first on a tie)."""
    if not currents:
        raise MeasureError("no output currents")
    name, worst = "", -1.0
    for key, amps in currents.items():
        dev = abs(dev_pct(amps, target))
        if dev > worst:
            name, worst = key, dev
    return name, worst


def steps_pct(table: np.ndarray) -> np.ndarray:
    """Step from each code to the next, in percent of the current at the lower code (signed)."""
    table = check_table(table)
    return np.diff(table) / table[:-1] * 100.0


def step_figures(table: np.ndarray) -> dict[str, float]:
    """Largest and smallest |step|, and 1 when every step has the same sign (none zero)."""
    steps = steps_pct(table)
    signs = np.sign(steps)
    monotonic = bool(signs[0] != 0 and np.all(signs == signs[0]))
    return {"step_max_pct": float(np.max(np.abs(steps))), "step_min_pct": float(np.min(np.abs(steps))),
            "monotonic": 1.0 if monotonic else 0.0}


def check_table(table) -> np.ndarray:
    table = np.asarray(table, dtype=float)
    if table.shape != (N_CODES,):
        raise MeasureError(f"code table has shape {table.shape}, want ({N_CODES},)")
    if not np.all(np.isfinite(table)):
        raise MeasureError("code table holds a non-finite current")
    if not np.all(table > 0):
        raise MeasureError("code table holds a current that is not positive")
    return table


# ------------------------------------------------------------------ files

def write_points(path: Path, points: list[Point], title: str = "code current_ua") -> None:
    lines = [f"# {title}"] + [f"{code:2d}  {_current(amps, code) * 1e6:.9g}" for code, amps in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path: Path) -> list[Point]:
    """(code, current in A) from the lines 'CODE CURRENT_UA'; '#' lines are comments."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    points = []
    for n, line in enumerate(p.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{p}:{n}"
        if len(words) != 2 or not words[0].isdigit():
            raise MeasureError(f"{where}: not 'CODE CURRENT_UA': {line.strip()!r}")
        code = int(words[0])
        if code >= N_CODES:
            raise MeasureError(f"{where}: code {code} out of 0..{N_CODES - 1}")
        points.append((code, _number(words[1], where) * 1e-6))
    return points


def write_table(path: Path, table) -> None:
    write_points(path, list(enumerate(check_table(table))))


def read_table(path: Path) -> np.ndarray:
    """The current at codes 0..15, in A; every code once and in order."""
    points = read_points(path)
    codes = [code for code, _ in points]
    if codes != list(range(N_CODES)):
        raise MeasureError(f"{path}: codes {codes}, want 0..{N_CODES - 1} in order")
    return check_table([amps for _, amps in points])
