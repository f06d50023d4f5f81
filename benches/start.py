# ============================================================================
# start.py  Start-up injector probe and settling figures
# ============================================================================
"""Probe and post script of benches/start.spice.

    python3 benches/start.py probe ROOT    (from the deck, in the run folder)
    python3 benches/start.py               (signoff's post, with SIGNOFF_DIR set)

The probe finds the start-up's injectors by their nets (MIN: nfet, d = pb, s = vss; MIP: pfet,
d = nb, s = vdd; MIK: nfet in the start-up, d = vkp, s = vss), takes MIK's gate as the start-up
node (xdut.xstart.st on the schematic, xdut.xstart_st extracted), and writes start.vars.ngs and
start.json. The post prints:

ramp_us       time after the supply ramp until every output stays within 2% of final (us)
wake_us       the same after PD falls (us)
pulse_us      the same after PD falls at the end of the 200 ns PD pulse (us)
code_us       the same after the trim code steps from 0 to 15 (us)
ramp_peak     largest max|i| / |i_final| of any output from T_RAMP_GUARD to PD's rise
wake_peak     the same from PD's fall to the pulse
pulse_peak    the same from the pulse to the first code step
peak          the largest of ramp_peak, wake_peak and pulse_peak
st_mv         the start-up node's largest excursion below vss or above vdd over the run (mV)
inject_na     the injectors' summed |drain current| once settled, the larger of the two finals (nA)
inject_on_ua  the largest injected current in the 2 us after PD falls (uA)

No figure unless every output conducts at the operating point, is off by the end of PD, ends
each segment within 2% of the operating point at its code (the reset code, then code 15), and moves
by more than a fifth of its final current at the code step.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import (MeasureError, find, flatten, read_table, read_values, settle_time,  # noqa: E402
                           bench_main, worst)
from kbias.probe import PINS, TOP_LINE, netlist_files  # noqa: E402

# deck timing (s)
T_RAMP_END   = 10e-6
T_PD_RISE    = 60e-6
T_PD_FALL    = 100e-6
T_PULSE      = 130e-6      # PD high for 200 ns
T_PULSE_FALL = 130.2e-6
T_CODE_LO    = 160e-6      # trim code 0110 -> 0000
T_CODE_HI    = 200e-6      # trim code 0000 -> 1111
T_END        = 260e-6

# windows and bands
T_LAST       = 1e-6        # settled stretch over which the injection is read
T_ON         = 2e-6        # stretch after PD falls for the peak injection
T_GUARD      = 20e-9       # a stretch ending at a PD edge stops this short of it
T_RAMP_GUARD = 50e-9       # the ramp's peak skips the uic step into the source loads at t = 0
TOL          = 0.02        # settling band, final against operating point, "off" in PD
STEP_MIN     = 0.2         # code step, relative to the final current, at least
I_DESIGN     = 5e-6
I_MIN        = 0.5 * I_DESIGN  # not conducting at or below this (A)
PREFIX       = "start"

# output meters
METERS = [f"vms{k}" for k in range(8)] + [f"vmr{k}" for k in range(4)]

# start-up node (the schematic's name; the probe records the simulated one) and its rail
ST_NODE  = "v(xdut.xstart.st)"
VDD_NODE = "v(vdd)"


def in_startup(net: str) -> bool:
    """A net of the start-up block, hierarchical (schematic) or flattened (extracted macro)."""
    return net.startswith("xdut.xstart.") or net.startswith("xdut.xstart_")


def injectors(devices):
    """The start-up's injectors: MIN (nfet, d = pb, s = vss), MIP (pfet, d = nb, s = vdd) and MIK
    (nfet with d = vkp, s = vss and its gate on the start-up's node; MNL2 in the reference has the
    same drain and source).

    Each must be found (a start-up with one of them missing is not the one this bench measures)."""
    n = [d for d in find(devices, model="nfet", d="xdut.pb", s="0")]
    p = [d for d in find(devices, model="pfet", d="xdut.nb", s="vdd")]
    k = [d for d in find(devices, model="nfet", d="xdut.vkp", s="0") if in_startup(d.g)]
    if not n:
        raise MeasureError("no pb injector found (nfet with d = pb, s = vss)")
    if not p:
        raise MeasureError("no nb injector found (pfet with d = nb, s = vdd)")
    if not k:
        raise MeasureError("no vkp injector found (nfet in the start-up with d = vkp, s = vss)")
    return n + p + k


def write_probe(root: Path, cells: Path, prefix: str = PREFIX) -> dict:
    """Write PREFIX.vars.ngs (sets $probe) and PREFIX.json (the columns); return the columns."""
    devices = flatten(netlist_files(root, cells), TOP_LINE)
    inj = injectors(devices)
    st = inj[-1].g
    probe = [d.op("id") for d in inj]
    cols = {"outputs": [f"i({m})" for m in METERS], "pins": PINS,
            "nodes": ["v(pd)", "v(xdut.nb)", "v(xdut.pb)", VDD_NODE, f"v({st})"],
            "st_node": f"v({st})", "injector": probe, "injector_paths": [d.path for d in inj],
            "probe": probe}
    Path(f"{prefix}.vars.ngs").write_text(f"*ng_script\nset stnode = {st}\n"
                                          "set probe = ( " + " ".join(probe) + " )\n")
    Path(f"{prefix}.json").write_text(json.dumps(cols, indent=1))
    return cols


def read_run(folder: Path, prefix: str = PREFIX):
    """The columns, the operating points (reset code, code 15) and the transient (time, {vector: values})."""
    try:
        cols = json.loads((folder / f"{prefix}.json").read_text())
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{folder / (prefix + '.json')}: {exc}") from exc
    for key in ("outputs", "nodes", "probe", "injector"):
        if not isinstance(cols.get(key), list) or not cols[key]:
            raise MeasureError(f"{prefix}.json: no {key!r} list")
    op = read_values(folder / f"{prefix}.op.txt")
    op15 = read_values(folder / f"{prefix}.op15.txt")
    names = cols["outputs"] + cols["nodes"] + cols["probe"]
    tab = read_table(folder / f"{prefix}.tran.txt", ncols=2 * len(names))
    t = tab[:, 0]
    if not np.allclose(tab[:, 0::2], t[:, None], rtol=0, atol=1e-15):
        raise MeasureError(f"{prefix}.tran.txt: the time columns differ")
    tran = {n: tab[:, 2 * k + 1] for k, n in enumerate(names)}
    return cols, op, op15, t, tran


def _window(t, y, t0, t1):
    """Samples with t0 <= t <= t1."""
    k = (t >= t0) & (t <= t1)
    if np.count_nonzero(k) < 2:
        raise MeasureError(f"record holds no samples from {t0:g} to {t1:g} s")
    return t[k], y[k]


def peak_ratio(t, i, t0, t1, final) -> float:
    """max |i| from t0 to t1 over |final|."""
    _, iw = _window(t, np.abs(np.asarray(i, dtype=float)), t0, t1)
    final = abs(float(final))
    if not final > 0:
        raise MeasureError(f"final current {final:g} A: no peak ratio")
    return float(np.max(iw)) / final


def excursion_mv(t, v, rail) -> float:
    """Largest excursion of v below 0 or above rail (both against t), in mV; 0 if it stays inside."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if v.shape != t.shape or rail.shape != t.shape:
        raise MeasureError(f"start-up node: {v.size} and rail {rail.size} samples against {t.size} times")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(rail))):
        raise MeasureError("start-up node or rail: non-finite record")
    return max(0.0, float(np.max(-v)), float(np.max(v - rail))) * 1e3


def figures(op: dict, op15: dict, t, outputs: dict, inject: dict) -> dict:
    """The settling times, the peaks, inject_na and inject_on_ua from the operating points and the
    transient.

    op, op15: output name -> current at the conducting operating point at the reset code, at code 15 (A);
    outputs: output name -> current against t (A); inject: injector column -> its drain current (A).
    Raises MeasureError (no figure) if an output does not conduct at the operating point, if an output
    is not off by the end of PD, if a final current after the ramp or after the PD release is more than
    TOL off its operating point, if an output has not settled by the end of its segment, or if the code
    step moves an output by less than STEP_MIN of its final current.
    """
    if not outputs:
        raise MeasureError("no output currents")
    if set(op) != set(outputs) or set(op15) != set(outputs):
        raise MeasureError(f"operating points and transient name different outputs: "
                           f"{sorted(op)} / {sorted(op15)} / {sorted(outputs)}")
    if not inject:
        raise MeasureError("no injector current")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise MeasureError("transient time is not a strictly increasing record")
    if not (t[0] <= 0.0 + 1e-12 and t[-1] >= T_END - 1e-12):
        raise MeasureError(f"transient covers {t[0]:g} .. {t[-1]:g} s, not 0 .. {T_END:g} s")
    t_ramp = []
    t_wake = []
    t_pulse = []
    t_code = []
    peaks = {"ramp": {}, "wake": {}, "pulse": {}}
    for name, i in outputs.items():
        i = np.abs(np.asarray(i, dtype=float))
        if i.shape != t.shape:
            raise MeasureError(f"{name}: {i.size} samples against {t.size} times")
        i_op = abs(float(op[name]))
        if not i_op > I_MIN:
            raise MeasureError(f"{name}: {i_op:g} A at the operating point, not above {I_MIN:g} A: "
                               "the macro does not conduct")
        _, ipd = _window(t, i, T_PD_FALL - T_LAST, T_PD_FALL - T_GUARD)
        if np.max(ipd) > TOL * i_op:
            raise MeasureError(f"{name}: {np.max(ipd):g} A at the end of PD, not below "
                               f"{TOL:.0%} of {i_op:g} A: PD did not turn it off")
        i_op15 = abs(float(op15[name]))
        for label, t0, t1, target, acc in (("ramp", T_RAMP_END, T_PD_RISE - T_GUARD, i_op, t_ramp),
                                           ("wake", T_PD_FALL, T_PULSE - T_GUARD, i_op, t_wake),
                                           ("pulse", T_PULSE_FALL, T_CODE_LO - T_GUARD, i_op, t_pulse),
                                           ("code step", T_CODE_HI, T_END, i_op15, t_code)):
            tw, iw = _window(t, i, t0, t1)
            final = float(iw[-1])
            if abs(final - target) > TOL * target:
                raise MeasureError(f"{name}: final current after the {label} is {final:g} A, "
                                   f"more than {TOL:.0%} off the operating point {target:g} A")
            acc.append(settle_time(tw, iw, t0, tol=TOL, final=final))
            # the peak windows open at the event that starts each segment
            start = {"ramp": T_RAMP_GUARD, "wake": T_PD_FALL, "pulse": T_PULSE}.get(label)
            if start is not None:
                peaks[label][name] = peak_ratio(t, i, start, t1, final)
        _, before = _window(t, i, T_CODE_HI - T_LAST, T_CODE_HI - T_GUARD)
        if abs(float(before[-1]) - i_op15) < STEP_MIN * i_op15:
            raise MeasureError(f"{name}: the code step moves it from {float(before[-1]):g} A to "
                               f"{i_op15:g} A, less than {STEP_MIN:.0%}: the trim pins do not reach it")
    total = None
    for name, i in inject.items():
        i = np.abs(np.asarray(i, dtype=float))
        if i.shape != t.shape:
            raise MeasureError(f"{name}: {i.size} samples against {t.size} times")
        if not np.all(np.isfinite(i)):
            raise MeasureError(f"{name}: non-finite injector current")
        total = i if total is None else total + i
    settled = [float(np.max(_window(t, total, t1 - T_LAST, t1)[1]))
               for t1 in (T_PD_RISE - T_GUARD, T_CODE_LO - T_GUARD)]
    on = float(np.max(_window(t, total, T_PD_FALL, T_PD_FALL + T_ON)[1]))
    out = {"ramp_us": max(t_ramp) * 1e6, "wake_us": max(t_wake) * 1e6, "pulse_us": max(t_pulse) * 1e6,
           "code_us": max(t_code) * 1e6}
    for label, ratios in peaks.items():
        out[f"{label}_peak"] = worst(ratios)[1]
    out["peak"] = max(out["ramp_peak"], out["wake_peak"], out["pulse_peak"])
    out.update({"inject_na": max(settled) * 1e9, "inject_on_ua": on * 1e6})
    return out


def post(folder: Path) -> dict:
    cols, op_all, op15_all, t, tran = read_run(folder)
    op, op15 = {}, {}
    for name in cols["outputs"]:
        for src, dst, file in ((op_all, op, "start.op.txt"), (op15_all, op15, "start.op15.txt")):
            if name not in src:
                raise MeasureError(f"{file} has no {name}")
            dst[name] = src[name]
    outputs = {n: tran[n] for n in cols["outputs"]}
    inject = {n: tran[n] for n in cols["injector"]}
    out = figures(op, op15, t, outputs, inject)
    st = cols.get("st_node", ST_NODE)
    for node in (st, VDD_NODE):
        if node not in tran:
            raise MeasureError(f"{PREFIX}.json: no node {node}")
    out["st_mv"] = excursion_mv(t, tran[st], tran[VDD_NODE])
    return out


def main(argv: list[str]) -> int:
    return bench_main(argv, "start", post, write_probe, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
