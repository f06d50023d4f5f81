# ============================================================================
# measure.py  Readers, edge interpolation, worst figures, device lookup
# ============================================================================
"""Measurements on ngspice results, and device lookup in netlists by net.

Readers parse what ngspice writes (`print ... > file`, `wrdata`); the
numeric helpers turn sweeps and transients into the figures the spec
limits (compliance, margin, settling). Every function raises MeasureError
on a missing, empty or garbled input instead of returning a default, so a
check that cannot run fails.

Netlist part: the project finds devices by the nets they connect to, since
extracted netlists renumber devices and rename inner nets. flatten()
expands a top instance through .subckt definitions, naming nets and
instances as ngspice does ('xdut.xref.mid'), and returns the kit devices.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made: missing, empty or garbled input."""


# ---------------------------------------------------------------- numbers

# A plain decimal number as ngspice prints it (no SPICE suffix).
_NUM_RE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_NONFINITE_RE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


def _number(tok: str, where: str) -> float:
    """Parse one printed number; raise on text, NaN or infinity."""
    if _NONFINITE_RE.match(tok):
        raise MeasureError(f"{where}: non-finite value {tok!r}")
    if not _NUM_RE.match(tok):
        raise MeasureError(f"{where}: not a number: {tok!r}")
    v = float(tok)
    if not math.isfinite(v):  # overflow such as 1e999
        raise MeasureError(f"{where}: non-finite value {tok!r}")
    return v


def _read_lines(path) -> list[str]:
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    text = p.read_text()
    if not text.strip():
        raise MeasureError(f"{p}: empty file")
    return text.splitlines()


# ---------------------------------------------------------------- readers

_VALUE_RE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_MARKER_RE = re.compile(r"^\s*---\s*(\S+)\s*=\s*(\S+)\s*$")


def _put(d: dict, name: str, value: float, where: str) -> None:
    if name in d and d[name] != value:
        raise MeasureError(
            f"{where}: {name!r} given twice with different values "
            f"({d[name]!r} and {value!r})")
    d[name] = value


def read_values(path) -> dict[str, float]:
    """Read 'NAME = NUMBER' lines (ngspice `print` to a file).

    Names are lower-cased. Blank lines are skipped; any other line that is
    not 'NAME = NUMBER' raises, as do a missing or empty file, a
    non-finite number and a name given twice with different values.
    """
    out: dict[str, float] = {}
    for n, line in enumerate(_read_lines(path), 1):
        if not line.strip():
            continue
        where = f"{path}:{n}"
        m = _VALUE_RE.match(line)
        if not m:
            raise MeasureError(f"{where}: not 'NAME = NUMBER': {line.strip()!r}")
        _put(out, m.group(1).lower(), _number(m.group(2), where), where)
    if not out:
        raise MeasureError(f"{path}: no values")
    return out


def read_blocks(path) -> list[dict[str, float]]:
    """Read repeated 'NAME = NUMBER' blocks, each opened by '--- NAME = NUMBER'.

    Returns one dict per block; it includes the marker's name and value.
    Raises as read_values does, and on a file with no marker, a value line
    before the first marker or a block holding no value besides its marker.
    """
    blocks: list[dict[str, float]] = []
    for n, line in enumerate(_read_lines(path), 1):
        if not line.strip():
            continue
        where = f"{path}:{n}"
        if line.lstrip().startswith("---"):
            m = _MARKER_RE.match(line)
            if not m:
                raise MeasureError(
                    f"{where}: garbled marker, want '--- NAME = NUMBER': "
                    f"{line.strip()!r}")
            if blocks and len(blocks[-1]) < 2:
                raise MeasureError(f"{where}: previous block has no values")
            blocks.append({m.group(1).lower(): _number(m.group(2), where)})
            continue
        m = _VALUE_RE.match(line)
        if not m:
            raise MeasureError(f"{where}: not 'NAME = NUMBER': {line.strip()!r}")
        if not blocks:
            raise MeasureError(f"{where}: value before the first '--- NAME = NUMBER' marker")
        _put(blocks[-1], m.group(1).lower(), _number(m.group(2), where), where)
    if not blocks:
        raise MeasureError(f"{path}: no '--- NAME = NUMBER' marker")
    if len(blocks[-1]) < 2:
        raise MeasureError(f"{path}: last block has no values")
    return blocks


def read_table(path, ncols: int | None = None) -> np.ndarray:
    """Read a whitespace numeric table as ngspice `wrdata` writes it.

    A first line whose cells all start with a letter (the names written
    with `set wr_vecnames`) is skipped; only the first line can be a
    header. Blank lines are skipped. Raises on a missing or empty file, a
    non-numeric cell, NaN or infinity, ragged rows, or a column count other
    than ncols when ncols is given. Returns a 2-D float array.
    """
    lines = [(n, ln.split()) for n, ln in enumerate(_read_lines(path), 1) if ln.strip()]
    n0, first = lines[0]
    if all(c[0].isalpha() and not _NONFINITE_RE.match(c) for c in first):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: header only, no data rows")
    rows = []
    width = len(lines[0][1])
    for n, cells in lines:
        where = f"{path}:{n}"
        if len(cells) != width:
            raise MeasureError(f"{where}: ragged row, {len(cells)} cells, first row has {width}")
        rows.append([_number(c, where) for c in cells])
    if ncols is not None and width != ncols:
        raise MeasureError(f"{path}: {width} columns, expected {ncols}")
    return np.array(rows, dtype=float)



# ---------------------------------------------------------------- ngspice

NGSPICE_FAILED = re.compile(r"\b(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence|"
                            r"no such command|unable to open|can't open|could not find|"
                            r"not available or has zero length", re.IGNORECASE)


def run_ngspice(folder, deck: str, log: str = "run.log") -> str:
    """Run DECK in FOLDER in batch mode, its output in FOLDER/LOG; returns the log's text.

    A non-zero exit, or a line that reports an error, an aborted analysis, a missing file or a
    missing vector, fails: ngspice in batch mode exits 0 after many of them.
    """
    folder = Path(folder)
    path = folder / log
    with open(path, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = path.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if NGSPICE_FAILED.search(ln)]
    if rc != 0 or bad:
        raise MeasureError(f"ngspice {deck} in {folder.name} exited {rc}: {(bad or ['no message'])[0]} (see {log})")
    return text

# ---------------------------------------------------------------- sweeps

def _sweep(x, y, what: str = "x") -> tuple[np.ndarray, np.ndarray]:
    """Return x, y as float arrays with x increasing; raise on bad data."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise MeasureError("sweep data must be 1-D")
    if x.size != y.size:
        raise MeasureError(f"sweep lengths differ: {x.size} {what} and {y.size} values")
    if x.size < 2:
        raise MeasureError(f"sweep has {x.size} point(s), need at least 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep holds non-finite data")
    dx = np.diff(x)
    if np.all(dx < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(dx > 0):
        raise MeasureError(f"sweep {what} is not strictly monotonic")
    return x, y


def _check_q(x: np.ndarray, q: float, name: str) -> float:
    q = float(q)
    if not math.isfinite(q):
        raise MeasureError(f"{name} is not finite: {q}")
    if q < x[0] or q > x[-1]:
        raise MeasureError(
            f"sweep does not bracket {name} = {q:g} (sweep spans {x[0]:g} .. {x[-1]:g})")
    return q


def interp_at(x, y, xq) -> float:
    """y(x) interpolated linearly at xq; x may run up or down."""
    x, y = _sweep(x, y)
    xq = _check_q(x, xq, "xq")
    return float(np.interp(xq, x, y))


def values_over(x, y, lo, hi) -> np.ndarray:
    """y at lo and hi (interpolated) and at every sample strictly inside.

    Returned in order of increasing x. Raises if lo >= hi or the sweep
    does not bracket both ends.
    """
    x, y = _sweep(x, y)
    if not float(lo) < float(hi):
        raise MeasureError(f"empty range: lo = {lo} is not below hi = {hi}")
    lo = _check_q(x, lo, "lo")
    hi = _check_q(x, hi, "hi")
    inside = (x > lo) & (x < hi)
    return np.concatenate(([np.interp(lo, x, y)], y[inside], [np.interp(hi, x, y)]))


def compliance_pct(v, i, lo, hi, vref: float = 0.9) -> float:
    """Largest |i - i(vref)| / |i(vref)| in percent over lo..hi.

    vref must lie in [lo, hi]; raises if |i(vref)| < 1e-12 A (no current
    to compare against).
    """
    if not (float(lo) <= float(vref) <= float(hi)):
        raise MeasureError(f"vref = {vref} is outside the range {lo} .. {hi}")
    iref = interp_at(v, i, vref)
    if abs(iref) < 1e-12:
        raise MeasureError(f"current at vref = {vref} is {iref:g} A, below 1e-12 A")
    vals = values_over(v, i, lo, hi)
    return float(np.max(np.abs(vals - iref)) / abs(iref) * 100.0)


def min_over(v, m, lo, hi) -> float:
    """Least value of m across lo..hi (ends interpolated)."""
    return float(np.min(values_over(v, m, lo, hi)))


def dev_pct(value, target) -> float:
    """|value - target| / |target| in percent."""
    value, target = float(value), float(target)
    if not (math.isfinite(value) and math.isfinite(target)):
        raise MeasureError(f"non-finite input: value = {value}, target = {target}")
    if target == 0.0:
        raise MeasureError("target is 0: relative deviation undefined")
    return abs(value - target) / abs(target) * 100.0


# ---------------------------------------------------------------- DC sweeps of the macro

def sweep_supply(tab: np.ndarray) -> float:
    """VDD from a sweep table's v(vdd) column (column 1); it must not move during the sweep and must be a
    supply of this macro (1.0 .. 2.5 V)."""
    v = tab[:, 1]
    if np.ptp(v) > 1e-6:
        raise MeasureError(f"v(vdd) moves by {np.ptp(v):.3g} V during the sweep")
    if not 1.0 < v[0] < 2.5:
        raise MeasureError(f"v(vdd) = {v[0]:g} V is not a supply of this macro")
    return float(v[0])


def read_bank_ramps(folder, prefix: str, n_sink: int, n_src: int, i_design: float):
    """(sink table, source table, VDD) of a bench's two load-rail ramps, PREFIX_snk.txt and
    PREFIX_src.txt, each checked against its reference table (PREFIX_ref_snk.txt, _ref_src.txt) to
    conduct; both must run at one supply."""
    folder = Path(folder)
    snk = read_table(folder / f"{prefix}_snk.txt", ncols=2 + 2 * n_sink)
    src = read_table(folder / f"{prefix}_src.txt", ncols=2 + 2 * n_src)
    check_conducts(read_table(folder / f"{prefix}_ref_snk.txt", ncols=2), snk[:, 0], "sink ramp", i_design)
    check_conducts(read_table(folder / f"{prefix}_ref_src.txt", ncols=2), src[:, 0], "source ramp", i_design)
    vdd = sweep_supply(src)
    if abs(sweep_supply(snk) - vdd) > 1e-6:
        raise MeasureError("the two ramps ran at different supplies")
    return snk, src, vdd


def check_conducts(iref: np.ndarray, scale: np.ndarray, what: str, i_design: float) -> None:
    """Raise unless the reference-branch table [scale, I] shares the sweep's points (scale) and the
    branch carries more than half of i_design at every point."""
    if iref.ndim != 2 or iref.shape[1] != 2:
        raise MeasureError(f"{what}: reference-current table must have 2 columns")
    if iref.shape[0] != scale.size or not np.allclose(iref[:, 0], scale):
        raise MeasureError(f"{what}: reference-current table does not share the sweep's points")
    low = np.abs(iref[:, 1]).min()
    if low < 0.5 * i_design:
        raise MeasureError(
            f"{what}: the reference branch carries {low * 1e6:.3g} uA at some sweep point, below half "
            f"of {i_design * 1e6:g} uA: the macro does not conduct")


# ---------------------------------------------------------------- ranking

def _rank(values: dict, pick_larger: bool) -> tuple[str, float]:
    if not values:
        raise MeasureError("nothing to rank: empty dict")
    best_k, best_v = None, None
    for k, v in values.items():
        v = float(v)
        if not math.isfinite(v):
            raise MeasureError(f"non-finite value for {k!r}: {v}")
        if best_v is None or (v > best_v if pick_larger else v < best_v):
            best_k, best_v = k, v
    return best_k, best_v


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The (name, value) with the largest value; ties go to the first."""
    return _rank(values, True)


def least(values: dict[str, float]) -> tuple[str, float]:
    """The (name, value) with the smallest value; ties go to the first."""
    return _rank(values, False)


# ---------------------------------------------------------------- transient

def settle_time(t, y, t0, tol: float = 0.02, final=None, floor: float = 1e-12) -> float:
    """Time after t0 from which y stays within tol*|final| of final.

    final defaults to the last sample. Only samples at t >= t0 are looked
    at; 0.0 if all of them are in the band. Otherwise the exit from the
    last out-of-band sample is interpolated linearly to the band edge.
    Raises if |final| < floor (a dead output), if the record ends outside
    the band, or on bad data (t not strictly increasing, lengths differ,
    t0 outside the record, non-finite values).
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or t.size != y.size:
        raise MeasureError(f"time and value lengths differ: {t.shape} and {y.shape}")
    if t.size < 2:
        raise MeasureError("transient record has fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("transient record holds non-finite data")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    t0 = float(t0)
    if not (math.isfinite(t0) and t[0] <= t0 <= t[-1]):
        raise MeasureError(f"t0 = {t0:g} s is outside the record {t[0]:g} .. {t[-1]:g} s")
    tol = float(tol)
    if not (math.isfinite(tol) and tol > 0):
        raise MeasureError(f"tol must be a positive number, got {tol}")
    final = float(y[-1]) if final is None else float(final)
    if not math.isfinite(final):
        raise MeasureError(f"final value is not finite: {final}")
    if abs(final) < floor:
        raise MeasureError(
            f"final value {final:g} is below the floor {floor:g}: output is dead, not settled")
    band = tol * abs(final)
    e = y - final
    out = np.nonzero((t >= t0) & (np.abs(e) > band))[0]
    if out.size == 0:
        return 0.0
    k = int(out[-1])
    if k == t.size - 1:
        raise MeasureError(
            f"output is outside the {tol:g} band at the end of the record: not settled")
    edge = math.copysign(band, e[k])  # band edge on the side the last excursion is on
    frac = (e[k] - edge) / (e[k] - e[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]) - t0)


# ---------------------------------------------------------------- netlists

_KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Device:
    """One kit-device instance of a flattened netlist.

    path: ngspice instance path (lower case), e.g. 'xdut.xcore.xref.xmn1'.
    For MOSFETs d, g, s, b are the flattened nets; for other kit cells the
    nets fill d, g, s, b in order and the unused ones are ''.
    """
    path: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict = field(default_factory=dict)
    flip: bool = False

    def op(self, param: str) -> str:
        """ngspice's vector name for this device's operating-point value."""
        return f"@m.{self.path}.m{self.model}[{param}]"

    def drain_on(self, net: str) -> "Device":
        """This device with its drain named on net: an extracted finger may list drain and source
        either way; flip records that ngspice's id and vds of the copy are negated."""
        if net == self.d:
            return self
        if net == self.s:
            return replace(self, d=self.s, s=self.d, flip=not self.flip)
        raise MeasureError(f"{self.path}: {net} is neither its drain nor its source")


@dataclass
class _Subckt:
    name: str
    ports: list
    body: list  # (source, tokens) of X lines


def _cards(path) -> list[tuple[str, str]]:
    """Logical lines of a SPICE file, lower case, continuations joined,
    comment lines and inline '$'/';' comments removed."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such netlist file")
    cards: list[tuple[str, str]] = []
    for n, raw in enumerate(p.read_text().splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{p}:{n}: continuation line with nothing to continue")
            src, prev = cards[-1]
            cards[-1] = (src, prev + " " + line[1:])
            continue
        cards.append((f"{p}:{n}", line))
    return cards


def _tokens(card: str) -> list[str]:
    # 'w = 4' -> 'w=4', so that key=value pairs are single tokens.
    return re.sub(r"\s*=\s*", "=", card).split()


def _read_subckts(files) -> tuple[dict, set]:
    subckts: dict[str, _Subckt] = {}
    globals_: set = {"0"}
    for f in files:
        cur = None
        for src, card in _cards(f):
            tok = _tokens(card)
            head = tok[0]
            if head == ".subckt":
                if cur is not None:
                    raise MeasureError(f"{src}: nested .subckt inside {cur.name!r} is not supported")
                if len(tok) < 2:
                    raise MeasureError(f"{src}: .subckt without a name")
                ports = [t for t in tok[2:] if "=" not in t and t != "params:"]
                cur = _Subckt(tok[1], ports, [])
                if cur.name in subckts:
                    raise MeasureError(f"{src}: subckt {cur.name!r} defined twice")
            elif head == ".ends":
                if cur is None:
                    raise MeasureError(f"{src}: .ends without .subckt")
                subckts[cur.name] = cur
                cur = None
            elif head == ".global":
                globals_.update(tok[1:])
            elif cur is not None and head.startswith("x"):
                cur.body.append((src, tok))
            # Other cards (R, C, V, I, M elements, .include, .param, ...)
            # are not devices of interest here.
        if cur is not None:
            raise MeasureError(f"{f}: subckt {cur.name!r} has no .ends")
    return subckts, globals_


def _split_x(src: str, tok: list[str]) -> tuple[str, list[str], str, dict]:
    """An X card as (instance name, nets, cell name, params)."""
    params = {}
    rest = []
    for t in tok[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise MeasureError(f"{src}: garbled parameter {t!r}")
            params[k] = v
        elif t != "params:":
            rest.append(t)
    if not rest:
        raise MeasureError(f"{src}: instance {tok[0]!r} has no cell name")
    return tok[0], rest[:-1], rest[-1], params


def flatten(files, top_line: str) -> list[Device]:
    """Kit devices of the instance top_line, expanded through the files' subckts.

    A cell whose name starts with 'sky130_fd_pr__' is a kit device and is
    not expanded, even if a file defines it. Raises MeasureError on an
    unknown cell, a port count mismatch, a recursive subckt or a garbled
    card.
    """
    if isinstance(files, (str, Path)):
        files = [files]
    subckts, globals_ = _read_subckts(files)
    top = _tokens(top_line.strip().lower())
    if not top or not top[0].startswith("x"):
        raise MeasureError(f"top line is not an X instance: {top_line!r}")
    devices: list[Device] = []

    def expand(src, tok, prefix, netmap, stack):
        name, nets, cell, params = _split_x(src, tok)
        path = f"{prefix}.{name}" if prefix else name
        nets = [netmap(n) for n in nets]
        if cell.startswith(_KIT_PREFIX):
            if "fet" in cell:
                if len(nets) != 4:
                    raise MeasureError(
                        f"{src}: kit MOSFET {name!r} ({cell}) has {len(nets)} nets, want d g s b")
            elif not 1 <= len(nets) <= 4:
                raise MeasureError(f"{src}: kit cell {name!r} ({cell}) has {len(nets)} nets")
            d, g, s, b = (nets + ["", "", "", ""])[:4]
            devices.append(Device(path, cell, d, g, s, b, params))
            return
        sub = subckts.get(cell)
        if sub is None:
            raise MeasureError(f"{src}: instance {name!r} uses unknown cell {cell!r}")
        if cell in stack:
            raise MeasureError(f"{src}: subckt {cell!r} instantiates itself")
        if len(nets) != len(sub.ports):
            raise MeasureError(
                f"{src}: instance {name!r} gives {len(nets)} nets, "
                f"{cell!r} has {len(sub.ports)} ports")
        ports = dict(zip(sub.ports, nets))

        def inner(n, ports=ports, path=path):
            if n in ports:
                return ports[n]
            if n in globals_:
                return n
            return f"{path}.{n}"

        for s2, t2 in sub.body:
            expand(s2, t2, path, inner, stack | {cell})

    expand("top line", top, "", lambda n: n, frozenset())
    return devices


def find(devices, model=None, d=None, g=None, s=None, b=None) -> list[Device]:
    """Devices matching every given field; model matches as a substring. Drain and source match in
    either order, since an extracted finger may list them either way; each device found is
    returned with its drain on d (or its source on s), flip set where they were exchanged."""
    d, s = (None if v is None else v.lower() for v in (d, s))
    out = []
    for dev in devices:
        if model is not None and model.lower() not in dev.model:
            continue
        if g is not None and dev.g != g.lower() or b is not None and dev.b != b.lower():
            continue
        if (d is None or dev.d == d) and (s is None or dev.s == s):
            out.append(dev)
        elif (d is None or dev.s == d) and (s is None or dev.d == s):
            out.append(dev.drain_on(d) if d is not None else dev.drain_on(dev.s))
    return out


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPICE_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def _spice_value(text: str, what: str) -> float:
    """A SPICE number with an optional scale suffix ('2', '2e+06u', '1meg')."""
    m = _SPICE_NUM_RE.match(text.lower())
    if not m:
        raise MeasureError(f"{what}: not a number: {text!r}")
    v = float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)
    if not math.isfinite(v):
        raise MeasureError(f"{what}: non-finite value {text!r}")
    return v


def _mult(dev: Device) -> int:
    """Instance multiplicity: product of 'm' and 'mult' (each default 1)."""
    n = 1.0
    for key in ("m", "mult"):
        if key in dev.params:
            n *= _spice_value(dev.params[key], f"{dev.path} {key}")
    if n < 1 or n != int(n):
        raise MeasureError(f"{dev.path}: multiplicity {n:g} is not a positive whole number")
    return int(n)


def units(devices) -> int:
    """Number of unit devices: each device counts its multiplicity (m, mult)."""
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to count")
    return sum(_mult(dev) for dev in devices)


def total_w(devices) -> float:
    """Summed width: params['w'] of each device times its multiplicity (m, mult)."""
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to sum")
    total = 0.0
    for dev in devices:
        if "w" not in dev.params:
            raise MeasureError(f"{dev.path}: no w parameter")
        total += _spice_value(dev.params["w"], f"{dev.path} w") * _mult(dev)
    return total



def net_capacitance(path, subckt: str, nets) -> dict[str, float]:
    """Summed capacitance (F) of the C elements inside .subckt `subckt` that touch each of `nets`.

    A capacitor between two of the nets counts for both. Raises MeasureError when the file or the
    subckt is missing, a net never appears in the subckt, or a C card is garbled."""
    nets = [n.lower() for n in nets]
    if not nets:
        raise MeasureError("no nets asked for")
    want = subckt.lower()
    total = {n: 0.0 for n in nets}
    seen: set = set()
    inside = found = False
    for src, card in _cards(path):
        tok = _tokens(card)
        if tok[0] == ".subckt":
            inside = len(tok) > 1 and tok[1] == want
            found = found or inside
            if inside:
                seen.update(tok[2:])
            continue
        if tok[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        seen.update(t for t in tok[1:] if "=" not in t)
        if tok[0].startswith("c"):
            if len(tok) < 4:
                raise MeasureError(f"{src}: garbled capacitor card")
            value = _spice_value(tok[3], f"{src} {tok[0]}")
            for net in set(tok[1:3]) & set(nets):
                total[net] += value
    if not found:
        raise MeasureError(f"{path}: no subckt {subckt!r}")
    missing = [n for n in nets if n not in seen]
    if missing:
        raise MeasureError(f"{path}: subckt {subckt!r} has no net {', '.join(missing)}")
    return total


# ---------------------------------------------------------------- bench post step

def command_main(bench: str, keys, figures) -> int:
    """A bench's figures printed 'name = value': figures(env) with env the variables named in keys
    (SIGNOFF_DIR, SIGNOFF_HEADER, ...), each of which must be set.

    A MeasureError or ValueError (a missing, garbled or failed input, or a non-finite figure) prints
    'BENCH: no figure: reason' and returns 1, so the run fails.
    """
    try:
        env = {k: os.environ.get(k) for k in keys}
        unset = [k for k, v in env.items() if not v]
        if unset:
            raise MeasureError(f"{', '.join(unset)} {'is' if len(unset) == 1 else 'are'} not set")
        figs = figures(env)
        if not figs:
            raise MeasureError("no figure was computed")
        for name, value in figs.items():
            if not math.isfinite(float(value)):
                raise MeasureError(f"{name} is not finite: {value}")
    except (MeasureError, ValueError) as exc:
        print(f"{bench}: no figure: {exc}")
        return 1
    for name, value in figs.items():
        print(f"{name} = {float(value):.6g}")
    return 0


def post_main(bench: str, figures) -> int:
    """signoff's post step for a bench: figures(run folder) gives {name: value} (command_main on
    $SIGNOFF_DIR)."""
    return command_main(bench, ["SIGNOFF_DIR"], lambda env: figures(Path(env["SIGNOFF_DIR"])))


def bench_main(argv: list[str], bench: str, figures, write_probe=None, usage: str = "") -> int:
    """A bench script's entry: `BENCH.py` is the post step (post_main); with write_probe given,
    `BENCH.py probe ROOT` (called by the deck, in its run folder) writes the deck's probe files from
    ROOT and the run folder's cells.spice."""
    if write_probe is not None and len(argv) == 3 and argv[1] == "probe":
        try:
            write_probe(Path(argv[2]), Path("cells.spice"))
        except MeasureError as exc:
            print(f"{bench} probe: {exc}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print(usage or f"usage: {bench}.py" + (" [probe ROOT]" if write_probe else ""), file=sys.stderr)
        return 2
    return post_main(bench, figures)
