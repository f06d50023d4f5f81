# ============================================================================
# ripple.py  Ripple trim, operating point and figures
# ============================================================================
"""Post script of benches/ripple.spice, and its trim step inside the deck.

`ripple.py trim` (in the run folder) reads the rail ramps and writes ripple_trim.ngs and
ripple_hold.ngs, which put every pin at 0.9 V.

worst_pct     worst output over 10 kHz .. 10 MHz: |i_ac| / I_dc in %, for 50 mV on the supply
worst_out     index of the worst output (0..7 isnk0..7, 8..11 isrc0..3)
worst_mhz     the frequency at which it is worst, in MHz
isnkK_pct, isrcK_pct   each output's worst over frequency
csnk_ff       largest effective sink pin capacitance at the top frequency, in fF
isnkK_wire_ff, isrcK_wire_ff, wire_ff   each pin's wiring capacitance inside the macro (the
              simulated netlist's C elements in kunzite_bias; 0 on the schematic), and the largest

The ripple's parts, at the worst sink's worst frequency (snk_*) and the worst source's (src_*):
snk_out, snk_mhz        that output (0..7, 8..11 as worst_out) and frequency, in MHz
snk_pin_pct             the part that the pin's own voltage drives: the pin's admittance (from the
                        second AC run, ripple on the load rails only) times the pin's ripple, in %
snk_int_pct             the rest, which arrives through the bias nets, in %
snk_NET_mv              the ripple of nb, nbs, vkn against vss and of pb, pbs, vkp against vdd, in mV

No figure unless the reference branch and every output carry more than half of 5 uA at the operating
point and every pin sits within 2 mV of 0.9 V.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias.measure import MeasureError, interp_at, net_capacitance, read_table, worst, post_main  # noqa: E402

I_DESIGN = 5e-6
V_EDGE = 0.9
V_TOL = 2e-3
RIPPLE_V = 0.05
F_LO, F_HI = 1e4, 1e7
N_SINK, N_SRC = 8, 4
N_OUT = N_SINK + N_SRC
BIAS_NETS = ("nb", "pb", "nbs", "vkn", "pbs", "vkp")
VDD_NETS = ("pb", "pbs", "vkp")


def output_names() -> list[str]:
    return [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]


# ------------------------------------------------------------------ trim

def rails_at_edge(sweep: np.ndarray, n: int, v_edge: float = V_EDGE) -> list[float]:
    """Per pin, the swept rail value at which the pin sits at v_edge (rows [rail, v(pin0), v(pin1), ...])."""
    if sweep.shape[1] != 1 + n:
        raise MeasureError(f"rail sweep has {sweep.shape[1]} columns, want {1 + n}")
    return [interp_at(sweep[:, 1 + k], sweep[:, 0], v_edge) for k in range(n)]


def trim_script(snk_rails: list[float], src_rails: list[float]) -> str:
    """ngspice lines that put every pin at its rail: the common rails at the mean, each ammeter the rest.

    vmsK sits between the common sink rail and load K's rail (V = rails - rsK), vmrK between load K's
    rail and the common source rail (V = rrK - railr).
    """
    ms, mr = float(np.mean(snk_rails)), float(np.mean(src_rails))
    lines = ["*ng_script", f"alter vrs dc = {ms:.9g}", f"alter vrr dc = {mr:.9g}"]
    lines += [f"alter vms{k} dc = {ms - x:.9g}" for k, x in enumerate(snk_rails)]
    lines += [f"alter vmr{k} dc = {x - mr:.9g}" for k, x in enumerate(src_rails)]
    return "\n".join(lines) + "\n"


def hold_script(snk_rails: list[float], src_rails: list[float], t_up: float = 10e-6) -> str:
    """trim_script's rails as the end of a power-up ramp, for a transient; the ammeters as trimmed."""
    ms, mr = float(np.mean(snk_rails)), float(np.mean(src_rails))
    lines = ["*ng_script",
             f"alter @vrs[pwl] = [ 0 0 {t_up:.9g} {ms:.9g} ]",
             f"alter @vrr[pwl] = [ 0 0 {t_up:.9g} {mr:.9g} ]"]
    lines += [ln for ln in trim_script(snk_rails, src_rails).splitlines() if ln.startswith("alter vm")]
    return "\n".join(lines) + "\n"


def trim(run: Path) -> None:
    # tables: time, rail, then one pin a column
    snk = read_table(run / "ripple_snk.txt", ncols=2 + N_SINK)[:, 1:]
    src = read_table(run / "ripple_src.txt", ncols=2 + N_SRC)[:, 1:]
    snk_rails, src_rails = rails_at_edge(snk, N_SINK), rails_at_edge(src, N_SRC)
    trim_text = trim_script(snk_rails, src_rails)
    hold_text = hold_script(snk_rails, src_rails)
    (run / "ripple_trim.ngs").write_text(trim_text)
    (run / "ripple_hold.ngs").write_text(hold_text)


# ------------------------------------------------------------------ figures

def dc_point(op: np.ndarray, iref: float) -> np.ndarray:
    """Each output's DC current at the operating point; checks conduction and the pins at 0.9 V.

    op: one row [scale, v(pin0), i(pin0), ...] for the twelve outputs.
    """
    names = output_names()
    if op.shape != (1, 1 + 2 * N_OUT):
        raise MeasureError(f"operating point table is {op.shape}, want (1, {1 + 2 * N_OUT})")
    if not abs(iref) > 0.5 * I_DESIGN:
        raise MeasureError(f"reference branch carries {abs(iref) * 1e6:.3g} uA: the macro does not conduct")
    row = op[0]
    idc = np.abs(row[2::2])
    for k, nm in enumerate(names):
        v = row[1 + 2 * k]
        if abs(v - V_EDGE) > V_TOL:
            raise MeasureError(f"{nm} sits at {v:.4f} V at the operating point, not {V_EDGE} V")
        if idc[k] < 0.5 * I_DESIGN:
            raise MeasureError(f"{nm} carries {idc[k] * 1e6:.3g} uA at the operating point: not conducting")
    return idc


def ac_response(ac: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, complex pin voltages and complex currents (columns: f, then re/im of v(pin), i(pin))."""
    if ac.shape[1] != 1 + 4 * N_OUT:
        raise MeasureError(f"ac table has {ac.shape[1]} columns, want {1 + 4 * N_OUT}")
    f = ac[:, 0]
    if f.size < 2 or not np.all(np.diff(f) > 0):
        raise MeasureError("ac frequencies are not increasing")
    if not (math.isclose(f[0], F_LO, rel_tol=1e-6) and math.isclose(f[-1], F_HI, rel_tol=1e-6)):
        raise MeasureError(f"ac runs {f[0]:g} .. {f[-1]:g} Hz, want {F_LO:g} .. {F_HI:g}")
    v = ac[:, 1::4] + 1j * ac[:, 2::4]
    i = ac[:, 3::4] + 1j * ac[:, 4::4]
    return f, v, i


def bias_ripple(table: np.ndarray, f: np.ndarray) -> dict[str, np.ndarray]:
    """Each bias net's ripple magnitude in V, PMOS gate nets against vdd, NMOS ones against vss.

    table: f, then re/im of v(vdd) and of each net in BIAS_NETS, on the ripple run's frequencies.
    """
    if table.shape[1] != 3 + 2 * len(BIAS_NETS):
        raise MeasureError(f"bias table has {table.shape[1]} columns, want {3 + 2 * len(BIAS_NETS)}")
    if table.shape[0] != f.size or not np.allclose(table[:, 0], f, rtol=1e-9, atol=0):
        raise MeasureError("bias table's frequencies are not the ac table's")
    v = table[:, 1::2] + 1j * table[:, 2::2]
    vdd = v[:, 0]
    if not np.allclose(np.abs(vdd), RIPPLE_V, rtol=1e-3):
        raise MeasureError(f"supply ripple is {np.min(np.abs(vdd)) * 1e3:.4g} .. "
                           f"{np.max(np.abs(vdd)) * 1e3:.4g} mV, want {RIPPLE_V * 1e3:g} mV")
    return {net: np.abs(v[:, 1 + k] - (vdd if net in VDD_NETS else 0.0)) for k, net in enumerate(BIAS_NETS)}


def pin_admittance(pin: np.ndarray, f: np.ndarray) -> np.ndarray:
    """Each pin's admittance i/v from the run with the ripple on the load rails only."""
    fp, v, i = ac_response(pin)
    if fp.size != f.size or not np.allclose(fp, f, rtol=1e-9, atol=0):
        raise MeasureError("pin table's frequencies are not the ac table's")
    if np.min(np.abs(v)) < 0.5 * RIPPLE_V:
        raise MeasureError(f"a pin moves by {np.min(np.abs(v)) * 1e3:.3g} mV in the pins' run, "
                           f"want about {RIPPLE_V * 1e3:g} mV")
    return i / v


def ripple_parts(side: str, k: int, r: int, f, v, i, y, idc, nets) -> dict[str, float]:
    """Output k's ripple at frequency index r split into its pin and internal parts, with the bias nets."""
    pin = y[r, k] * v[r, k]
    out = {f"{side}_out": float(k), f"{side}_mhz": float(f[r]) / 1e6,
           f"{side}_pin_pct": float(abs(pin)) / idc[k] * 100.0,
           f"{side}_int_pct": float(abs(i[r, k] - pin)) / idc[k] * 100.0}
    out.update({f"{side}_{net}_mv": float(nets[net][r]) * 1e3 for net in BIAS_NETS})
    return out


def figures(run: Path) -> dict[str, float]:
    names = output_names()
    op = read_table(run / "ripple_op.txt", ncols=1 + 2 * N_OUT)
    ref = read_table(run / "ripple_ref.txt", ncols=2)
    if ref.shape[0] != 1:
        raise MeasureError(f"reference table has {ref.shape[0]} rows, want 1 (one operating point)")
    idc = dc_point(op, ref[0, 1])
    f, v, i = ac_response(read_table(run / "ripple_ac.txt", ncols=1 + 4 * N_OUT))
    pct = np.abs(i) / idc[None, :] * 100.0
    per_out = {nm: float(np.max(pct[:, k])) for k, nm in enumerate(names)}
    name, value = worst(per_out)
    k = names.index(name)
    out = {f"{nm}_pct": per_out[nm] for nm in names}
    out["worst_out"] = float(k)
    out["worst_mhz"] = float(f[int(np.argmax(pct[:, k]))]) / 1e6
    ysnk = i[-1, :N_SINK] / v[-1, :N_SINK]
    out["csnk_ff"] = float(np.max(ysnk.imag)) / (2 * math.pi * f[-1]) * 1e15
    wire = net_capacitance(run / "cells.spice", "kunzite_bias", names)
    for nm in names:
        out[f"{nm}_wire_ff"] = wire[nm] * 1e15
    out["wire_ff"] = max(wire.values()) * 1e15
    y = pin_admittance(read_table(run / "ripple_pin.txt", ncols=1 + 4 * N_OUT), f)
    nets = bias_ripple(read_table(run / "ripple_bias.txt", ncols=3 + 2 * len(BIAS_NETS)), f)
    for side, part in (("snk", names[:N_SINK]), ("src", names[N_SINK:])):
        kw = names.index(worst({nm: per_out[nm] for nm in part})[0])
        out.update(ripple_parts(side, kw, int(np.argmax(pct[:, kw])), f, v, i, y, idc, nets))
    out["worst_pct"] = value
    return out


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        # deck step, in the run folder
        if argv[1:] != ["trim"]:
            print("usage: ripple.py [trim]", file=sys.stderr)
            return 2
        try:
            trim(Path("."))
        except MeasureError as exc:
            print(f"ripple trim: {exc}", file=sys.stderr)
            return 1
        return 0
    return post_main("ripple", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
