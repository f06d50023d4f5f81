# ============================================================================
# fit.py  Fit of the Verilog-A model to the fixture's tables
# ============================================================================
"""Parameters of model/kunzite_bias.va from the tables of benches/model.spice, and the model's error.

Every current is positive in the direction the output drives it (sinks into the pin, sources out).
Each kind (sink, source) gets one parameter set, fitted to the mean of its bank.
"""
from __future__ import annotations

import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np

from kbias.measure import MeasureError, interp_at, read_table

N_SINK, N_SRC = 8, 4
N_OUT = N_SINK + N_SRC
VNOM = 1.8
VREF = 0.9
VSOFT = 0.01
RIPPLE_V = 0.05
SUPPLIES = (1.62, 1.80, 1.98)
VDD_TOL = 1e-3
I_MIN = 2.5e-6
PIN0 = 5
RAMP_COLS = PIN0 + 2 * N_OUT

# pin windows: flat part for i0, kline and gout; knee below it (headroom for sources)
FLAT_LO, FLAT_HI = 0.5, 1.3
KNEE_FLOOR = 0.05

# parameters of each kind, as the model names them
KIND_PARAMS = ("i0", "kline", "kline2", "gout", "vknee", "nknee", "cpin", "a1", "tau1", "a2", "tau2", "a3", "tau3", "ileak")
SUPPLY_PARAMS = ("iq", "kq", "ipd")


def output_names() -> list[str]:
    return [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]


def kind_slice(kind: str) -> slice:
    if kind == "sink":
        return slice(0, N_SINK)
    if kind == "source":
        return slice(N_SINK, N_OUT)
    raise MeasureError(f"unknown output kind {kind!r}")


# ---------------------------------------------------------------- tables

def split_supplies(ramp: np.ndarray) -> list[tuple[float, np.ndarray]]:
    """Appended ramps (rows [time, vdd, i(vdd), sink rail, source rail, v(pin0), i(pin0), ...]) as
    [(vdd, block)] in supply order."""
    if ramp.ndim != 2 or ramp.shape[1] != RAMP_COLS:
        raise MeasureError(f"ramp table has shape {ramp.shape}, want (n, {RAMP_COLS})")
    vdd = ramp[:, 1]
    blocks, start = [], 0
    for k in range(1, len(vdd) + 1):
        if k == len(vdd) or abs(vdd[k] - vdd[start]) > VDD_TOL:
            blocks.append((float(vdd[start]), ramp[start:k]))
            start = k
    values = sorted(v for v, _ in blocks)
    if len(values) != len(SUPPLIES) or any(abs(v - s) > VDD_TOL for v, s in zip(values, SUPPLIES)):
        raise MeasureError(f"ramps at supplies {values}, want {list(SUPPLIES)}")
    for v, blk in blocks:
        if blk.shape[0] < 50:
            raise MeasureError(f"ramp at {v:.3f} V has {blk.shape[0]} points, want 50 or more")
    return sorted(blocks, key=lambda t: t[0])


def pin_curve(block: np.ndarray, k: int) -> tuple[np.ndarray, np.ndarray]:
    """Output k's pin voltage and current along a ramp, in order of pin voltage, repeats dropped."""
    v, i = block[:, PIN0 + 2 * k], np.abs(block[:, PIN0 + 1 + 2 * k])
    order = np.argsort(v, kind="stable")
    v, i = v[order], i[order]
    keep = np.concatenate(([True], np.diff(v) > 1e-7))
    return v[keep], i[keep]


def current_at(block: np.ndarray, k: int, v_pin: float = VREF) -> float:
    v, i = pin_curve(block, k)
    return interp_at(v, i, v_pin)


def ac_table(tab: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, complex pin voltages and pin currents (columns f, then re/im of v(pin), i(pin))."""
    if tab.ndim != 2 or tab.shape[1] != 1 + 4 * N_OUT:
        raise MeasureError(f"ac table has shape {tab.shape}, want (n, {1 + 4 * N_OUT})")
    f = tab[:, 0]
    if f.size < 10 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise MeasureError("ac frequencies are not positive and increasing")
    v = tab[:, 1::4] + 1j * tab[:, 2::4]
    i = tab[:, 3::4] + 1j * tab[:, 4::4]
    return f, v, i


def op_currents(op: np.ndarray) -> tuple[float, float, np.ndarray, np.ndarray]:
    """Supply, the macro's supply current, pin voltages and output currents at the operating point."""
    if op.shape != (1, 3 + 2 * N_OUT):
        raise MeasureError(f"operating point table has shape {op.shape}, want (1, {3 + 2 * N_OUT})")
    row = op[0]
    return float(row[1]), float(row[2]), row[3::2].copy(), np.abs(row[4::2])


# ---------------------------------------------------------------- knee

def softplus(v, vsoft: float = VSOFT):
    v = np.asarray(v, dtype=float)
    return vsoft * np.logaddexp(0.0, v / vsoft)


def knee(v, vknee: float, nknee: float):
    """K(v) = v / (v^n + vknee^n)^(1/n) on the softened voltage, as the model computes it."""
    vs = softplus(v)
    return vs / (vs ** nknee + vknee ** nknee) ** (1.0 / nknee)


def fit_knee(h: np.ndarray, ratio: np.ndarray, h_ref: np.ndarray) -> tuple[float, float]:
    """vknee and nknee that best give ratio = K(h) / K(h_ref) (least squares on a grid)."""
    if h.size < 5:
        raise MeasureError(f"{h.size} points below the flat part, want 5 or more for the knee")
    if h.size > 600:
        pick = np.linspace(0, h.size - 1, 600).astype(int)
        h, ratio, h_ref = h[pick], ratio[pick], h_ref[pick]
    vk = np.geomspace(0.01, 0.6, 240)[:, None]
    hs, hr = softplus(h)[None, :], softplus(h_ref)[None, :]
    best = (math.inf, 0.0, 0.0)
    for n in np.arange(1.0, 12.01, 0.25):
        model = hs / hr * ((hr ** n + vk ** n) / (hs ** n + vk ** n)) ** (1.0 / n)
        err = np.sum((model - ratio[None, :]) ** 2, axis=1)
        j = int(np.argmin(err))
        if err[j] < best[0]:
            best = (float(err[j]), float(vk[j, 0]), float(n))
    return best[1], best[2]


# ---------------------------------------------------------------- static fit

def fit_static(blocks: list[tuple[float, np.ndarray]], kind: str) -> dict[str, float]:
    """i0, kline, kline2, gout, vknee, nknee of one kind from the ramps at the three supplies.

    The knee still bends the flat part a little, so gout and the knee are fitted in turn, each on the
    curves divided by the other's estimate.
    """
    sl = kind_slice(kind)
    sign = 1.0 if kind == "sink" else -1.0
    curves = []
    supply, i09 = [], []
    for vdd, blk in blocks:
        at = []
        for k in range(sl.start, sl.stop):
            v, i = pin_curve(blk, k)
            i_at = interp_at(v, i, VREF)
            if i_at < I_MIN:
                raise MeasureError(f"{output_names()[k]} carries {i_at * 1e6:.3g} uA at {VREF} V, VDD {vdd:.2f} V")
            hi = min(FLAT_HI, vdd - 0.5) if kind == "source" else FLAT_HI
            flat = (v >= FLAT_LO) & (v <= hi)
            if np.count_nonzero(flat) < 10:
                raise MeasureError(f"{output_names()[k]}: fewer than 10 points in {FLAT_LO} .. {hi:.2f} V")
            at.append(i_at)
            h = v if kind == "sink" else vdd - v
            curves.append((v, i, i_at, h, VREF if kind == "sink" else vdd - VREF, flat))
        supply.append(vdd)
        i09.append(float(np.mean(at)))
    p = np.polyfit(np.array(supply) - VNOM, np.array(i09), 2)
    i0, kline, kline2 = float(p[2]), float(p[1] / p[2]), float(p[0] / p[2])

    vknee, nknee = 0.01, 12.0
    for _ in range(4):
        slopes = []
        for v, i, i_at, h, h_ref, flat in curves:
            bend = knee(h, vknee, nknee) / knee(h_ref, vknee, nknee)
            slopes.append(np.polyfit(v[flat] - VREF, i[flat] / bend[flat], 1)[0] / i_at)
        gout = sign * float(np.mean(slopes))
        hs, ratios, hrefs = [], [], []
        for v, i, i_at, h, h_ref, flat in curves:
            lin = i_at * (1.0 + sign * gout * (v - VREF))
            low = (h < FLAT_LO) & (i > KNEE_FLOOR * i_at) & (h > 0.02)
            hs.append(h[low])
            ratios.append(i[low] / lin[low])
            hrefs.append(np.full(np.count_nonzero(low), h_ref))
        vknee, nknee = fit_knee(np.concatenate(hs), np.concatenate(ratios), np.concatenate(hrefs))
    return {"i0": i0, "kline": kline, "kline2": kline2, "gout": gout, "vknee": vknee, "nknee": nknee}


def fit_supply(blocks: list[tuple[float, np.ndarray]], op: np.ndarray) -> dict[str, float]:
    """iq and kq: the macro's supply current less the source outputs', with the sources' pins at 0.9 V."""
    supply, iq = [], []
    src = range(N_SINK, N_OUT)
    for vdd, blk in blocks:
        vmean = np.mean([blk[:, PIN0 + 2 * k] for k in src], axis=0)
        rest = np.abs(blk[:, 2]) - np.sum([np.abs(blk[:, PIN0 + 1 + 2 * k]) for k in src], axis=0)
        order = np.argsort(vmean, kind="stable")
        v, r = vmean[order], rest[order]
        keep = np.concatenate(([True], np.diff(v) > 1e-7))
        supply.append(vdd)
        iq.append(interp_at(v[keep], r[keep], VREF))
    p = np.polyfit(np.array(supply) - VNOM, np.array(iq), 1)
    if not p[1] > 0:
        raise MeasureError(f"quiescent current fits to {p[1]:g} A")
    return {"iq": float(p[1]), "kq": float(p[0] / p[1])}


# ---------------------------------------------------------------- ripple

def highpass(f: np.ndarray, tau: float) -> np.ndarray:
    s = 2j * math.pi * f * tau
    return s / (1.0 + s)


def pin_admittance(f, v, i, kind: str) -> tuple[float, float]:
    """Bank-mean conductance and capacitance seen at the pins, from the run with AC on the load rails.

    Sinks: i = (g + jwC) v. Sources: the current out of the pin falls as the pin rises, i = -(g + jwC) v.
    """
    sl = kind_slice(kind)
    sign = 1.0 if kind == "sink" else -1.0
    if np.any(np.abs(v[:, sl]) < 1e-4):
        raise MeasureError(f"{kind} pins barely move in the pin run: no admittance to read")
    y = sign * np.mean(i[:, sl] / v[:, sl], axis=1)
    w = 2 * math.pi * f
    g = float(np.median(y.real[: max(3, len(f) // 5)]))
    c = float(np.linalg.lstsq(w[:, None], y.imag, rcond=None)[0][0])
    return g, c


def section_target(f, v, i, kind: str, i0: float, kline: float, g: float, c: float) -> np.ndarray:
    """What the ripple sections must carry, per unit of i0 and supply volt: the bank mean after the
    static line term (kline: its slope at the operating point) and the pin's own admittance are
    taken off."""
    sl = kind_slice(kind)
    sign = 1.0 if kind == "sink" else -1.0
    w = 2 * math.pi * f
    pin = sign * (g + 1j * w[:, None] * c) * v[:, sl]
    rest = i[:, sl] - pin - i0 * kline * RIPPLE_V
    return np.mean(rest, axis=1) / (i0 * RIPPLE_V)


def _sections_lstsq(f, target, taus) -> tuple[np.ndarray, float]:
    basis = np.stack([highpass(f, t) for t in taus], axis=1)
    a = np.vstack([basis.real, basis.imag])
    b = np.concatenate([target.real, target.imag])
    gains = np.linalg.lstsq(a, b, rcond=None)[0]
    resid = float(np.sum((a @ gains - b) ** 2))
    return gains, resid


def fit_sections(f, target, n: int = 3) -> list[tuple[float, float]]:
    """[(a_k, tau_k)] of n first-order high-pass sections that best give the target (least squares;
    time constants on a grid of 4 a decade over the run's band, then refined one at a time)."""
    grid = 1.0 / (2 * math.pi * np.geomspace(f[0] / 3, f[-1] * 3, int(4 * math.log10(9 * f[-1] / f[0])) + 1))
    best = (math.inf, None)
    for taus in itertools.combinations(grid, n):
        _, r = _sections_lstsq(f, target, taus)
        if r < best[0]:
            best = (r, list(taus))
    taus = best[1]
    step = 10 ** (1 / 4)
    for _ in range(6):
        for k in range(n):
            for scale in np.geomspace(1 / step, step, 17):
                trial = list(taus)
                trial[k] = taus[k] * scale
                _, r = _sections_lstsq(f, target, trial)
                if r < best[0]:
                    best = (r, trial)
            taus = best[1]
    gains, _ = _sections_lstsq(f, target, taus)
    return sorted(zip((float(x) for x in gains), (float(t) for t in taus)), key=lambda p: -p[1])


# ---------------------------------------------------------------- whole fit

def fit_corner(ramp: np.ndarray, op: np.ndarray, ac_supply: np.ndarray, ac_pin: np.ndarray,
               pd: np.ndarray) -> dict[str, dict[str, float]]:
    """Parameters of the sink, the source and the supply model from the fixture's tables."""
    blocks = split_supplies(ramp)
    fs, vs, is_ = ac_table(ac_supply)
    fp, vp, ip = ac_table(ac_pin)
    if fs.shape != fp.shape or not np.allclose(fs, fp):
        raise MeasureError("the two AC runs have different frequencies")
    leak_snk, leak_src, ipd = pd_leakage(pd)
    vdd_op = op_currents(op)[0]
    params: dict[str, dict[str, float]] = {}
    for kind, leak in (("sink", leak_snk), ("source", leak_src)):
        p = fit_static(blocks, kind)
        g, c = pin_admittance(fp, vp, ip, kind)
        if c < 0:
            raise MeasureError(f"{kind} pins fit to a negative capacitance, {c:g} F")
        slope = p["kline"] + 2 * p["kline2"] * (vdd_op - VNOM)
        target = section_target(fs, vs, is_, kind, p["i0"], slope, p["i0"] * p["gout"], c)
        p["cpin"] = c
        for k, (a, tau) in enumerate(fit_sections(fs, target), 1):
            p[f"a{k}"], p[f"tau{k}"] = a, tau
        p["ileak"] = leak
        params[kind] = p
    sup = fit_supply(blocks, op)
    sup["ipd"] = ipd
    params["supply"] = sup
    return params


def pd_leakage(pd: np.ndarray) -> tuple[float, float, float]:
    """Bank-mean pin currents and the supply current in power-down (rows [t, i(vdd), i(pin0), ...];
    the last row is read)."""
    if pd.ndim != 2 or pd.shape[1] != 2 + N_OUT:
        raise MeasureError(f"power-down table has shape {pd.shape}, want (n, {2 + N_OUT})")
    row = pd[-1]
    # hold sources: current into a sink pin leaves the hold's + node, out of a source pin enters it
    snk = float(np.mean(-row[2:2 + N_SINK]))
    src = float(np.mean(row[2 + N_SINK:]))
    return snk, src, float(abs(row[1]))


# ---------------------------------------------------------------- error

def dc_error_pct(ramp_t: np.ndarray, ramp_m: np.ndarray, v_pin: float = VREF) -> np.ndarray:
    """|I_model - I_transistors| / I_transistors in %, at v_pin: rows supplies, columns outputs."""
    bt, bm = split_supplies(ramp_t), split_supplies(ramp_m)
    err = np.zeros((len(bt), N_OUT))
    for j, ((vt, blk_t), (vm, blk_m)) in enumerate(zip(bt, bm)):
        if abs(vt - vm) > VDD_TOL:
            raise MeasureError(f"ramps at different supplies: {vt} and {vm}")
        for k in range(N_OUT):
            it = current_at(blk_t, k, v_pin)
            im = current_at(blk_m, k, v_pin)
            if it < I_MIN:
                raise MeasureError(f"{output_names()[k]} carries {it * 1e6:.3g} uA on the transistors")
            err[j, k] = abs(im - it) / it * 100.0
    return err


def ac_error_pct(ac_t: np.ndarray, ac_m: np.ndarray, i_dc: np.ndarray) -> np.ndarray:
    """|i_model - i_transistors| / I_dc in %, complex difference: rows frequencies, columns outputs."""
    ft, _, it = ac_table(ac_t)
    fm, _, im = ac_table(ac_m)
    if ft.shape != fm.shape or not np.allclose(ft, fm):
        raise MeasureError("model and transistor AC runs have different frequencies")
    if i_dc.shape != (N_OUT,) or np.any(i_dc < I_MIN):
        raise MeasureError("DC currents missing or below conduction")
    return np.abs(im - it) / i_dc[None, :] * 100.0


# ---------------------------------------------------------------- parameter files

def model_cards(params: dict[str, dict[str, float]], source: str) -> str:
    """.model cards of the three modules, with a line that names the run that made them."""
    for kind in ("sink", "source"):
        missing = [p for p in KIND_PARAMS if p not in params.get(kind, {})]
        if missing:
            raise MeasureError(f"{kind} parameters missing: {missing}")
    missing = [p for p in SUPPLY_PARAMS if p not in params.get("supply", {})]
    if missing:
        raise MeasureError(f"supply parameters missing: {missing}")
    lines = [f"* fitted by kbias.fit from {source}; generated, not edited"]
    for name, module, kind, keys in (("kb_sink_fit", "kb_sink_model", "sink", KIND_PARAMS),
                                     ("kb_src_fit", "kb_src_model", "source", KIND_PARAMS),
                                     ("kb_supply_fit", "kb_supply_model", "supply", SUPPLY_PARAMS)):
        values = params[kind]
        for key in keys:
            if not math.isfinite(values[key]):
                raise MeasureError(f"{kind} parameter {key} is {values[key]}")
        body = " ".join(f"{key}={values[key]:.6g}" for key in keys)
        lines.append(f".model {name} {module} {body}")
    return "\n".join(lines) + "\n"


def read_cards(path) -> dict[str, dict[str, float]]:
    """The three .model cards of a parameter file, by kind (the inverse of model_cards)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = {"kb_sink_fit": ("sink", KIND_PARAMS), "kb_src_fit": ("source", KIND_PARAMS),
             "kb_supply_fit": ("supply", SUPPLY_PARAMS)}
    out: dict[str, dict[str, float]] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() != ".model" or len(tok) < 3 or tok[1] not in names:
            raise MeasureError(f"{path}:{n}: not one of the model's .model cards")
        kind, keys = names[tok[1]]
        values = {}
        for item in tok[3:]:
            key, _, text = item.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{n}: {item!r} is not NAME=NUMBER") from None
        if set(values) != set(keys):
            raise MeasureError(f"{path}:{n}: parameters {sorted(values)}, want {sorted(keys)}")
        out[kind] = values
    if set(out) != {"sink", "source", "supply"}:
        raise MeasureError(f"{path}: cards for {sorted(out)}, want sink, source and supply")
    return out


def read_params(path) -> dict[str, dict[str, float]]:
    """The fit.json that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise MeasureError(f"{path}: not JSON ({exc})") from None
    if not isinstance(data, dict) or not all(isinstance(data.get(k), dict) for k in ("sink", "source", "supply")):
        raise MeasureError(f"{path}: want objects sink, source and supply")
    return {k: {p: float(x) for p, x in data[k].items()} for k in ("sink", "source", "supply")}


def read_fixture(folder: Path) -> dict[str, np.ndarray]:
    """The fixture's tables in one run folder."""
    return {
        "ramp": read_table(folder / "model_ramp.txt", ncols=RAMP_COLS),
        "op": read_table(folder / "model_op.txt", ncols=3 + 2 * N_OUT),
        "ac_supply": read_table(folder / "model_ac_supply.txt", ncols=1 + 4 * N_OUT),
        "ac_pin": read_table(folder / "model_ac_pin.txt", ncols=1 + 4 * N_OUT),
        "pd": read_table(folder / "model_pd.txt", ncols=2 + N_OUT),
    }


# ---------------------------------------------------------------- command line

def write_params(spec_dir: Path, out_dir: Path, run: str) -> list[Path]:
    """model/params/CORNER.spice from each corner's fit.json under SPEC_DIR/model/."""
    folders = sorted(p for p in (spec_dir / "model").glob("*") if p.is_dir())
    if not folders:
        raise MeasureError(f"{spec_dir / 'model'}: no corner folders")
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for folder in folders:
        params = read_params(folder / "fit.json")
        path = out_dir / f"{folder.name}.spice"
        path.write_text(model_cards(params, f"{run}, corner {folder.name}"))
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    usage = "usage: python3 -m kbias.fit params SPEC_DIR OUT_DIR RUN_TEXT"
    if len(argv) != 5 or argv[1] != "params":
        print(usage, file=sys.stderr)
        return 2
    try:
        for path in write_params(Path(argv[2]), Path(argv[3]), argv[4]):
            print(f"wrote {path}")
    except MeasureError as exc:
        print(f"kbias.fit: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
