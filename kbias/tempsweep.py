# ============================================================================
# tempsweep.py  Output currents against temperature, and their figures
# ============================================================================
"""The temperature sweep's measurements: the rail trim that puts every pin at 0.9 V, one operating
point's currents, the sweep's table (one CSV a corner) and its figures.

Each function raises MeasureError on a missing, empty or garbled input, a pin off 0.9 V, an output
that does not conduct or a failed point, so a sweep with a hole gives no figure.
"""
from __future__ import annotations

import csv
import re
from pathlib import Path

import numpy as np

from kbias.measure import MeasureError, _number, worst

TEMPS = (-20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85)
T_COLD, T_ROOM, T_HOT = -20, 27, 85
N_SINK, N_SRC = 8, 4
SINKS = [f"isnk{k}" for k in range(N_SINK)]
SOURCES = [f"isrc{k}" for k in range(N_SRC)]
OUTPUTS = SINKS + SOURCES
I_DESIGN = 5e-6
V_PIN = 0.9
V_TOL = 0.5e-3
TRIM_MAX = 0.3

COLUMNS = ["temp_c", "status"] + [f"{o}_ua" for o in OUTPUTS] + ["iref_ua", "pin_mv", "stepping", "note"]


# ------------------------------------------------------------------ one point

def _op_row(op: np.ndarray) -> np.ndarray:
    if op.shape != (1, 1 + 2 * len(OUTPUTS)):
        raise MeasureError(f"operating point table is {op.shape}, want (1, {1 + 2 * len(OUTPUTS)})")
    return op[0]


def ammeters() -> list[str]:
    return [f"vms{k}" for k in range(N_SINK)] + [f"vmr{k}" for k in range(N_SRC)]


_ALTER_RE = re.compile(r"^alter\s+(vm[sr]\d+)\s+dc\s*=\s*(\S+)$")


def read_trim(text: str) -> dict[str, float]:
    """The ammeter voltages of a trim script that trim_script wrote; every ammeter exactly once."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not lines or lines[0] != "*ng_script":
        raise MeasureError("trim script does not open with *ng_script")
    out: dict[str, float] = {}
    for n, line in enumerate(lines[1:], 2):
        m = _ALTER_RE.match(line)
        if not m or m.group(1) in out:
            raise MeasureError(f"trim script line {n}: not a new 'alter vmXK dc = V': {line!r}")
        value = _number(m.group(2), f"trim script line {n}: not a voltage")
        out[m.group(1)] = value
    if sorted(out) != sorted(ammeters()):
        raise MeasureError(f"trim script sets {sorted(out)}, want {sorted(ammeters())}")
    return out


def trim_script(op: np.ndarray, previous: dict[str, float] | None = None) -> str:
    """ngspice alters that move each load's rail by its pin's error from 0.9 V, on top of previous.

    op: one row [scale, v(pin0), i(pin0), ...]. A sink pin sits a VSG below its rail (rsK = rails -
    vmsK), a source pin a VGS above its rail (rrK = railr + vmrK), and both follow their rails
    almost one for one, since the outputs are cascoded.
    """
    row = _op_row(op)
    names = ammeters()
    volts = dict.fromkeys(names, 0.0) if previous is None else dict(previous)
    if sorted(volts) != sorted(names):
        raise MeasureError(f"previous trim sets {sorted(volts)}, want {sorted(names)}")
    lines = ["*ng_script"]
    for k, (name, meter) in enumerate(zip(OUTPUTS, names)):
        err = row[1 + 2 * k] - V_PIN
        value = volts[meter] + (err if k < N_SINK else -err)
        if not abs(value) < TRIM_MAX:
            raise MeasureError(f"{name} sits at {row[1 + 2 * k]:.4f} V, too far to trim")
        lines.append(f"alter {meter} dc = {value:.9g}")
    return "\n".join(lines) + "\n"


def point_currents(op: np.ndarray, iref: float) -> tuple[np.ndarray, float]:
    """Each output's current (A, positive as it flows) and the largest pin error (V) at one point.

    Sink currents flow from the load's rail into the pin (i(vmsK) > 0), source currents out of the
    pin into the load (i(vmrK) > 0); a current of the wrong sign or under half of 5 uA, a reference
    branch under half of 5 uA, or a pin more than 0.5 mV off 0.9 V fails the point.
    """
    row = _op_row(op)
    if not abs(iref) > 0.5 * I_DESIGN:
        raise MeasureError(f"reference branch carries {abs(iref) * 1e6:.3g} uA: the macro does not conduct")
    volts = row[1::2]
    amps = row[2::2]
    for k, name in enumerate(OUTPUTS):
        if abs(volts[k] - V_PIN) > V_TOL:
            raise MeasureError(f"{name} sits at {volts[k]:.5f} V, not within {V_TOL * 1e3:g} mV of {V_PIN} V")
        if not amps[k] > 0.5 * I_DESIGN:
            raise MeasureError(f"{name} carries {amps[k] * 1e6:.4g} uA: not conducting the right way")
    return amps.copy(), float(np.max(np.abs(volts - V_PIN)))


def stepping_notes(log: str) -> int:
    """Lines of an ngspice log that report gmin or source stepping."""
    return sum(1 for line in log.lower().splitlines() if "gmin" in line or "source stepping" in line)


# ------------------------------------------------------------------ table

def write_table(path: Path, rows: list[dict]) -> None:
    with open(path, "w", newline="") as f:
        out = csv.DictWriter(f, fieldnames=COLUMNS, lineterminator="\n")
        out.writeheader()
        for row in rows:
            out.writerow({c: row.get(c, "") for c in COLUMNS})


def _float(text, where: str) -> float:
    """A table cell as a number (measure's reader); an empty or missing cell fails."""
    return _number(text if text is not None else "", where)


def read_sweep(path) -> list[dict]:
    """The rows of a sweep table; a passed row holds numbers, a failed one its temperature and note."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    with open(p, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != COLUMNS:
            raise MeasureError(f"{p}: columns {reader.fieldnames}, want {COLUMNS}")
        rows = []
        for n, raw in enumerate(reader, 2):
            where = f"{p}:{n}"
            if None in raw or None in raw.values():
                raise MeasureError(f"{where}: ragged row")
            row = {"temp_c": _float(raw["temp_c"], where), "status": raw["status"], "note": raw["note"]}
            if raw["status"] == "pass":
                for c in COLUMNS[2:-1]:
                    row[c] = _float(raw[c], f"{where} {c}")
            elif raw["status"] != "fail":
                raise MeasureError(f"{where}: status {raw['status']!r}, want pass or fail")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{p}: no rows")
    temps = [r["temp_c"] for r in rows]
    if not all(b > a for a, b in zip(temps, temps[1:])):
        raise MeasureError(f"{p}: temperatures not strictly increasing")
    return rows


# ------------------------------------------------------------------ figures

def _series(rows: list[dict], column: str) -> tuple[np.ndarray, np.ndarray]:
    failed = [r["temp_c"] for r in rows if r["status"] != "pass"]
    if failed:
        raise MeasureError(f"failed points at {', '.join(f'{t:g}' for t in failed)} C")
    return (np.array([r["temp_c"] for r in rows]), np.array([r[column] for r in rows]))


def at_temp(rows: list[dict], column: str, temp: float) -> float:
    t, y = _series(rows, column)
    hit = np.nonzero(np.isclose(t, temp))[0]
    if hit.size != 1:
        raise MeasureError(f"no point at {temp:g} C")
    return float(y[hit[0]])


def spread_pct(temps: np.ndarray, values: np.ndarray, t_room: float = T_ROOM) -> float:
    """(max - min) over temperature, in % of the value at t_room."""
    room = values[np.isclose(temps, t_room)]
    if room.size != 1 or room[0] == 0:
        raise MeasureError(f"no nonzero value at {t_room:g} C")
    return float((values.max() - values.min()) / abs(room[0]) * 100.0)


def tempco_ppm(temps: np.ndarray, values: np.ndarray, t_room: float = T_ROOM) -> float:
    """Endpoint temperature coefficient, (I(hot) - I(cold)) / (I(room) (hot - cold)), in ppm/K."""
    if temps.size < 2 or not np.all(np.diff(temps) > 0):
        raise MeasureError("temperatures must rise through at least two points")
    room = values[np.isclose(temps, t_room)]
    if room.size != 1 or room[0] == 0:
        raise MeasureError(f"no nonzero value at {t_room:g} C")
    return float((values[-1] - values[0]) / (abs(room[0]) * (temps[-1] - temps[0])) * 1e6)


def bank_mean(rows: list[dict], names: list[str]) -> tuple[np.ndarray, np.ndarray]:
    temps = None
    columns = []
    for name in names:
        temps, y = _series(rows, f"{name}_ua")
        columns.append(y)
    return temps, np.mean(columns, axis=0)


def figures(rows: list[dict]) -> dict[str, float]:
    """The sweep's figures: currents at -20, 27 and 85 C, spreads and temperature coefficients."""
    temps = _series(rows, "iref_ua")[0]
    for t in (T_COLD, T_ROOM, T_HOT):
        if not np.any(np.isclose(temps, t)):
            raise MeasureError(f"the sweep has no point at {t} C")
    if not (np.isclose(temps[0], T_COLD) and np.isclose(temps[-1], T_HOT)):
        raise MeasureError(f"the sweep runs {temps[0]:g} .. {temps[-1]:g} C, want {T_COLD} .. {T_HOT}")
    out: dict[str, float] = {}
    for name in ("isnk0", "isrc0", "iref"):
        for t, tag in ((T_COLD, "m20c"), (T_ROOM, "27c"), (T_HOT, "85c")):
            out[f"{name}_{tag}_ua"] = at_temp(rows, f"{name}_ua", t)
    spreads = {}
    for k, name in enumerate(OUTPUTS):
        spreads[k] = spread_pct(*_series(rows, f"{name}_ua"))
    for tag, names in (("snk", SINKS), ("src", SOURCES)):
        temps, mean = bank_mean(rows, names)
        out[f"{tag}_spread_pct"] = spread_pct(temps, mean)
        out[f"{tag}_tc_ppm"] = tempco_ppm(temps, mean)
    temps, iref = _series(rows, "iref_ua")
    out["iref_spread_pct"] = spread_pct(temps, iref)
    out["iref_tc_ppm"] = tempco_ppm(temps, iref)
    k, value = worst(spreads)
    out["spread_pct"] = value
    out["spread_out"] = float(k)
    out["pin_mv"] = max(r["pin_mv"] for r in rows)
    out["stepping"] = float(sum(r["stepping"] for r in rows))
    out["points"] = float(len(rows))
    return out
