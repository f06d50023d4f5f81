# ============================================================================
# size.py  The banks' sizing step at the locked corners
# ============================================================================
"""The banks' one sizing step: python3 -m kbias.size [--corners tt,ff_cold] [--out docs/sizing.md]

At each locked corner (signoff/kunzite_bias.limits.toml) it simulates, with the kit's models as signoff
includes them (header(), the include list of the run.sp that `signoff sim` writes):

  A. the reference current I: MN1's drain current in the DC operating point of the ip/ macro with its
     start-up instance left out (the conducting state that start-up must reach); and the operating point
     of the whole macro as drawn (start-up in), for the simulated VDS(MB) and VSD(MB_p) that the DR-2
     check compares with the prediction, and the start-up injector's current. PD low through 1 kOhm;
     the twelve pins held at 0.9 V.
  B. the unit devices, swept in current and in VSB: one finger of each candidate cascode geometry as
     the Vk diode (VGS) and as the cascode (VGS, gm, gmb, vdsat, vth at its VSB, its drain held at the
     pin voltage), and each candidate mirror unit (VGS, vdsat, vth). Twice: pins at 0.9 V ('mid', for
     the DR-2 prediction) and at the compliance edge, sinks 0.4 V and sources VDD - 0.4 V ('edge', for
     the sizing: the cascode's VDS is least there, so its threshold, by DIBL, most).

Then, per bank, the Vk diode is sized ONCE with the largest m = (gm + gmb)/gm of the cascode at its VSB
over the corners (Bruschi eq. 1.13-1.16):

  VDS(MB) = (VGS(MK) - VGS(MD at VSB = 0)) / m         (MK, MC, MD: one finger geometry, DR-2)
  margin  = VDS(MB) - VDSAT(MB)  >= 50 mV at every corner; least at the smallest overdrive
  Vout,min = VDS(MB) + VDSAT(MD) <= 0.35 V at every corner; most at the largest overdrive
  MC      : VGS(MA) - VDS(MB) - VDSAT(MC) > 0 (eq. 1.18; MC's drain is MA's gate)

and the same for the sources in VSD (VDD - Vout,max for Vout,min). Among the candidates (finger
geometry, fingers in the Vk diode, fingers per cascode, mirror unit) that keep AIM_SLACK to both bounds
at every corner, it takes the least cascode drain width (the pin's capacitance, DR-6), then the least
mirror area, then the most slack. It prints every W/L with its reason, the per-corner table, and the
DR-2 comparison for the design that ip/ holds (read from ip/ by its nets), and writes all that to --out.
It also runs deck A (start-up in) at the corners of crossings/crossings.toml that the locked corners
leave out, and prints the reference's headroom (MN1, MN2, MP1: VDS and VDS - VDSAT) at every corner.
Each ngspice runs one thread in its own folder under build/size/; at most 2 run at once.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kbias.measure import MeasureError, find, flatten, least, read_table, read_values

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# ---------------------------------------------------------------- candidates
# One finger geometry per bank for its cascodes and Vk diode (DR-2); mirror units of at least the area
# that matching needs (DR-4: nfet >= 70 um2, pfet_01v8 >= 210 um2; the sinks at the cold corners,
# design notes 35: nfet >= 140 um2).
N_FINGERS = [(1.0, 2.0), (1.0, 1.0), (1.0, 0.5), (2.0, 1.0), (2.0, 0.5)]   # nfet_01v8 W, L
P_FINGERS = [(2.0, 1.0), (2.0, 0.5), (1.0, 0.5), (4.0, 1.0), (4.0, 0.5)]   # pfet_01v8_lvt W, L
N_MIRRORS = [(40.0, 4.0), (56.0, 4.0), (50.4, 2.8)]                       # nfet_01v8
P_MIRRORS = [(60.0, 4.0), (80.0, 4.0), (120.0, 4.0), (120.0, 2.0)]        # pfet_01v8
K_CHOICES = (1, 2, 3, 4)     # fingers in MK / MKP
N_MAX_RATIO = 32             # cascode fingers per Vk-diode finger, at most
W_MAX = 24.0                 # cascode drain width (sum of finger W, um) at most: pin capacitance

MARGIN_MIN = 0.050           # VDS(MB) - VDSAT(MB) at every corner (V)
VOUT_MAX = 0.35              # VDS(MB) + VDSAT(MD) at every corner (V): 50 mV inside the 0.4 V edge
AIM_SLACK = 0.010            # kept to both bounds (V): the 60 mV margin target, Vout,min <= 0.34 V
SWEEP_I = (0.02e-6, 12e-6, 0.02e-6)    # current sweep (A) per unit
SWEEP_VSB = (0.0, 0.25, 0.05)         # cascode source-to-bulk sweep (V): VDS(MB) stays below 0.25 V
V_MID = 0.9                           # pin voltage of the 'mid' sweep (V)
V_EDGE_SINK = 0.4                     # sink pins' lower edge (V)
V_HEAD_SRC = 0.4                      # source pins' upper edge: VDD - 0.4 V
SERVO = 100                           # gain of the loop that holds a cascode finger's drain at the pin

LIMITS = ROOT / "signoff" / "kunzite_bias.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def pdk_combined() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    p = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not p.is_dir():
        raise MeasureError(f"{p}: no such folder")
    return p


# ---------------------------------------------------------------- corners and headers

def corners() -> list[dict]:
    return tomllib.loads(LIMITS.read_text())["corner"]


def header(c: dict) -> str:
    """The model include list of signoff's run.sp for corner c (as `signoff sim` writes it)."""
    p = c["process"]
    res = c.get("res", "nom")
    cap = c.get("cap", "nom")
    rc = {"nom": "typical"}
    pdk = pdk_combined()
    lines = [f"* {c['name']}: {p}, {c['vdd']} V, {c['temp']} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    inc = [f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{res}.spice",
           f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_bjt.spice",
           "continuous/models_diodes.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", f"corners/{p}.spice",
           f"corners/{p}/specialized_cells.spice",
           f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}.spice",
           f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}__lin.spice"]
    for i in inc:
        if not (pdk / i).is_file():
            raise MeasureError(f"{pdk / i}: no such model file")
    lines += [f".include {pdk / i}" for i in inc]
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def run_deck(folder: Path, text: str) -> Path:
    """Run one deck with ngspice (one thread) in its own folder; raise if ngspice fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*error", r.stdout + r.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed in {folder} (see run.log)")
    return folder


# ---------------------------------------------------------------- deck A: the macro's operating point

IP_FILES = ["kb_ref", "kb_vkn", "kb_sink", "kb_core", "kb_vkp", "kb_src", "kb_startup", "kb_pd",
            "kunzite_bias"]
PINS_SNK = [f"isnk{k}" for k in range(8)]
PINS_SRC = [f"isrc{k}" for k in range(4)]
TRIM_PINS = ["trim0", "trim1", "trim2", "trim3"]
EN_PINS = [f"{pin}_en" for pin in PINS_SNK + PINS_SRC]


def _op(path: str, model: str, prm: str) -> str:
    return f"@m.{path}.m{model}[{prm}]"


# The reference's devices whose headroom the supply and the passives squeeze (DR-5, second review
# case 2): MN1 (one of its two halves, a one-VGS input under its cascode), MN2 (one of its 4 units, RS below it), MP1.
REF_DEVICES = {"MN1": ("xdut.xcore.xref.xmn1a", NFET), "MN2": ("xdut.xcore.xref.xmn2a", NFET),
               "MP1": ("xdut.xcore.xref.xmp1", PFET)}
CROSSINGS = ROOT / "crossings" / "crossings.toml"


def headroom(values: dict) -> dict[str, tuple[float, float]]:
    """Per device of REF_DEVICES: (|VDS|, |VDS| - |VDSAT|) in V from a macro op's values
    (keys dev_vds, dev_vdsat, the device's name in lower case). A missing or non-finite value raises MeasureError."""
    out = {}
    for dev in REF_DEVICES:
        try:
            vds = abs(float(values[f"{dev.lower()}_vds"]))
            vdsat = abs(float(values[f"{dev.lower()}_vdsat"]))
        except KeyError as exc:
            raise MeasureError(f"macro op: no value {exc.args[0]}") from exc
        if not (np.isfinite(vds) and np.isfinite(vdsat)):
            raise MeasureError(f"macro op: {dev} VDS or VDSAT is not finite")
        out[dev] = (vds, vds - vdsat)
    return out


def least_headroom(rows: dict[str, dict[str, tuple[float, float]]]) -> tuple[str, str, float]:
    """(device, corner, margin) of the least VDS - VDSAT over rows[corner][device]."""
    (dev, nm), m = least({(dev, nm): m for nm, r in rows.items() for dev, (_, m) in r.items()})
    return dev, nm, m


def crossing_corners() -> list[dict]:
    """The corners of crossings/crossings.toml that the locked corners leave out."""
    locked = {c["name"] for c in corners()}
    return [c for c in tomllib.loads(CROSSINGS.read_text())["corner"] if c["name"] not in locked]


def macro_without_startup() -> str:
    """ip/kunzite_bias.spice's top level as a subckt kunzite_bias_nostart, its kb_startup instance left out."""
    text = (ROOT / "ip" / "kunzite_bias.spice").read_text()
    lines = text.splitlines()
    try:
        a = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt kunzite_bias "))
        b = next(k for k in range(a, len(lines)) if lines[k].lower().startswith(".ends"))
    except StopIteration as exc:
        raise MeasureError("ip/kunzite_bias.spice: no .subckt kunzite_bias ... .ends") from exc
    body = [ln for ln in lines[a + 1:b] if not ln.split() or ln.split()[-1].lower() != "kb_startup"]
    if len(body) != b - a - 2:
        raise MeasureError("ip/kunzite_bias.spice: expected exactly one kb_startup instance")
    head = lines[a].replace("kunzite_bias", "kunzite_bias_nostart", 1)
    return "\n".join([head] + body + [".ends kunzite_bias_nostart"]) + "\n"


def deck_macro(c: dict, startup: bool) -> str:
    """DC operating point of the macro, PD low through 1 kOhm, all twelve pins held at 0.9 V."""
    inc = "".join(f".include {ROOT / 'ip' / f}.spice\n" for f in IP_FILES)
    top = "xdut vdd 0 pd " + " ".join(PINS_SNK + PINS_SRC + TRIM_PINS + EN_PINS)
    if startup:
        dut = top + " kunzite_bias\n"
    else:
        # the top level less its start-up instance: the conducting state that start-up must reach
        dut = macro_without_startup() + top + " kunzite_bias_nostart\n"
    pre = "xdut."
    pins = "".join(f"v{p} {p} 0 {V_MID}\n" for p in PINS_SNK + PINS_SRC)
    mb = f"{pre}xcore.xsnk.xo0.xmb"
    mbp = f"{pre}xsrc.xo0.xmb"
    vals = {
        "iref": " + ".join(_op(f"{pre}xcore.xref.xmn1{h}", NFET, "id") for h in "ab"),
        "vds_mb": f"v({pre}xcore.xsnk.xo0.mid)",
        "vdsat_mb": _op(mb, NFET, "vdsat"),
        "vsd_mbp": f"v(vdd)-v({pre}xsrc.xo0.mid)",
        "vdsat_mbp": f"abs({_op(mbp, PFET, 'vdsat')})",
        "isnk0": "-i(visnk0)", "isrc0": "i(visrc0)",
    }
    if startup:
        # the start-up's three injectors: MIN (nfet, pb to vss), MIP (pfet, vdd to nb), MIK (nfet, vkp to vss)
        vals["inject"] = (f"abs({_op('xdut.xstart.xmin', NFET, 'id')})"
                          f"+abs({_op('xdut.xstart.xmip', PFET, 'id')})"
                          f"+abs({_op('xdut.xstart.xmik', NFET, 'id')})")
        for dev, (path, model) in REF_DEVICES.items():
            vals[f"{dev.lower()}_vds"] = _op(path, model, "vds")
            vals[f"{dev.lower()}_vdsat"] = _op(path, model, "vdsat")
    lets = "".join(f"let {k} = {v}\n" for k, v in vals.items())
    saves = " ".join(re.findall(r"@m\.[^\s)\]]+\[\w+\]", " ".join(vals.values())))
    return (f"* kbias.size: macro op ({'start-up in' if startup else 'start-up out'})\n"
            + header(c) + inc + f".include {ROOT / 'benches' / 'trim.spice'}\n"
            + "vsup vdd 0 {vdd}\nvpd pdrv 0 0\nrpd pdrv pd 1k\nxtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset\n"
            + f".include {ROOT / 'benches' / 'enables.spice'}\n"
            + "xen vdd " + " ".join(EN_PINS) + " kb_en_on\n" + dut + pins
            + ".control\nset num_threads=1\n"
            + f"save all {saves}\nop\n" + lets
            + "print " + " ".join(vals) + " > values.txt\n.endc\n.end\n")


# ---------------------------------------------------------------- deck B: unit devices

def gname(kind: str, w: float, l: float) -> str:
    """Column prefix of a geometry: kind nf (nfet finger), pf (lvt finger), nm, pm (mirror units)."""
    return f"{kind}_{w:g}x{l:g}".replace(".", "p")


def _mos(name, d, g, s, b, model, w, l):
    a = w * 0.29
    p = 2 * w + 0.58
    return f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf=1 ad={a:g} as={a:g} pd={p:g} ps={p:g}\n"


@dataclass(frozen=True)
class Geoms:
    """The geometries that one units deck simulates."""
    nf: tuple = tuple(N_FINGERS)
    pf: tuple = tuple(P_FINGERS)
    nm: tuple = tuple(N_MIRRORS)
    pm: tuple = tuple(P_MIRRORS)


def unit_vectors(g: Geoms) -> dict[str, str]:
    """Column name -> ngspice expression, in the order of the units table."""
    vec = {}
    for w, l in g.nf:
        t = gname("nf", w, l)
        vec |= {f"{t}_kvgs": f"v({t}_k)", f"{t}_dvgs": f"v({t}_dg)-v(sb)",
                f"{t}_gm": _op(f"x{t}_d", NFET, "gm"), f"{t}_gmbs": _op(f"x{t}_d", NFET, "gmbs"),
                f"{t}_vdsat": _op(f"x{t}_d", NFET, "vdsat"), f"{t}_vth": _op(f"x{t}_d", NFET, "vth")}
    for w, l in g.pf:
        t = gname("pf", w, l)
        vec |= {f"{t}_kvgs": f"v(vdd)-v({t}_k)", f"{t}_dvgs": f"v(sbp)-v({t}_dg)",
                f"{t}_gm": _op(f"x{t}_d", PFET_LVT, "gm"), f"{t}_gmbs": _op(f"x{t}_d", PFET_LVT, "gmbs"),
                f"{t}_vdsat": f"abs({_op(f'x{t}_d', PFET_LVT, 'vdsat')})",
                f"{t}_vth": f"abs({_op(f'x{t}_d', PFET_LVT, 'vth')})"}
    for w, l in g.nm:
        t = gname("nm", w, l)
        vec |= {f"{t}_vgs": f"v({t})", f"{t}_vdsat": _op(f"x{t}", NFET, "vdsat"),
                f"{t}_vth": _op(f"x{t}", NFET, "vth")}
    for w, l in g.pm:
        t = gname("pm", w, l)
        vec |= {f"{t}_vgs": f"v(vdd)-v({t})", f"{t}_vdsat": f"abs({_op(f'x{t}', PFET, 'vdsat')})",
                f"{t}_vth": f"abs({_op(f'x{t}', PFET, 'vth')})"}
    return vec


def deck_units(c: dict, g: Geoms) -> str:
    """Each geometry fed by a copy of one swept current ii; a cascode finger's source sits vsb from its
    bulk (the rail) and a gain-SERVO loop on its gate holds its drain at the pin voltage; the Vk-diode
    finger and the mirror units are diodes. Two sweeps: pins at V_MID ('mid'), then at the compliance
    edge ('edge': sinks V_EDGE_SINK, sources VDD - V_HEAD_SRC)."""
    t = "* kbias.size: unit devices\n" + header(c)
    t += "vsup vdd 0 {vdd}\nii 0 ni 1u\nvii ni 0 0\nvsb sb 0 0\nesbp vdd sbp sb 0 1\n"
    t += f"vpinn pinn 0 {V_MID}\nvpinp pinp 0 {V_MID}\n"
    for w, l in g.nf:
        n = gname("nf", w, l)
        t += f"f{n}_k vdd {n}_k vii 1\nf{n}_d vdd {n}_d vii 1\n"
        t += _mos(f"x{n}_k", f"{n}_k", f"{n}_k", "0", "0", NFET, w, l)
        t += f"e{n} {n}_dg sb {n}_d pinn {SERVO}\n"
        t += _mos(f"x{n}_d", f"{n}_d", f"{n}_dg", "sb", "0", NFET, w, l)
    for w, l in g.pf:
        n = gname("pf", w, l)
        t += f"f{n}_k {n}_k 0 vii 1\nf{n}_d {n}_d 0 vii 1\n"
        t += _mos(f"x{n}_k", f"{n}_k", f"{n}_k", "vdd", "vdd", PFET_LVT, w, l)
        t += f"e{n} {n}_dg sbp {n}_d pinp {SERVO}\n"
        t += _mos(f"x{n}_d", f"{n}_d", f"{n}_dg", "sbp", "vdd", PFET_LVT, w, l)
    for w, l in g.nm:
        n = gname("nm", w, l)
        t += f"f{n} vdd {n} vii 1\n" + _mos(f"x{n}", n, n, "0", "0", NFET, w, l)
    for w, l in g.pm:
        n = gname("pm", w, l)
        t += f"f{n} {n} 0 vii 1\n" + _mos(f"x{n}", n, n, "vdd", "vdd", PFET, w, l)
    vec = unit_vectors(g)
    saves = " ".join(sorted({tok for v in vec.values() for tok in v.replace("abs(", "").rstrip(")").split()
                             if tok.startswith("@m")}))
    a, b, s = SWEEP_I
    va, vb, vs = SWEEP_VSB
    t += ".control\nset num_threads=1\nset wr_singlescale\n"
    for name, vn, vp in (("mid", V_MID, V_MID), ("edge", V_EDGE_SINK, c["vdd"] - V_HEAD_SRC)):
        t += f"alter vpinn dc = {vn:g}\nalter vpinp dc = {vp:g}\n"
        t += f"save all {saves}\n"
        t += f"dc ii {a} {b} {s} vsb {va} {vb} {vs}\n"
        t += "".join(f"let {k} = {v}\n" for k, v in vec.items())
        t += f"wrdata units_{name}.txt " + " ".join(vec) + "\n"
    t += ".endc\n.end\n"
    return t


@dataclass
class Units:
    """Unit-device tables of one corner and one pin level: v[name][i_index, vsb_index]."""
    i: np.ndarray
    vsb: np.ndarray
    v: dict

    def at(self, name: str, i: float, vsb: float = 0.0) -> float:
        if name not in self.v:
            raise MeasureError(f"no unit column {name!r}")
        tab = self.v[name]
        if not (self.i[0] <= i <= self.i[-1]):
            raise MeasureError(f"{name}: current {i:g} A outside the sweep {self.i[0]:g}..{self.i[-1]:g}")
        if not (self.vsb[0] <= vsb <= self.vsb[-1]):
            raise MeasureError(f"{name}: VSB {vsb:g} V outside the sweep {self.vsb[0]:g}..{self.vsb[-1]:g}")
        col = np.array([np.interp(i, self.i, tab[:, j]) for j in range(tab.shape[1])])
        return float(np.interp(vsb, self.vsb, col))


def read_units(path: Path, g: Geoms) -> Units:
    """Read one units table (wrdata, single scale): rows are (vsb outer, i inner) sweep points."""
    cols = list(unit_vectors(g))
    tab = read_table(path, ncols=1 + len(cols))
    a, b, s = SWEEP_I
    ni = int(round((b - a) / s)) + 1
    va, vb, vs = SWEEP_VSB
    nv = int(round((vb - va) / vs)) + 1
    if tab.shape[0] != ni * nv:
        raise MeasureError(f"{path}: {tab.shape[0]} rows, expected {ni} x {nv}")
    i = tab[:ni, 0]
    if not np.allclose(i, np.linspace(a, b, ni), rtol=0, atol=s * 1e-3):
        raise MeasureError(f"{path}: the scale column is not the current sweep")
    v = {k: tab[:, 1 + j].reshape(nv, ni).T for j, k in enumerate(cols)}
    return Units(i, np.linspace(va, vb, nv), v)


# ---------------------------------------------------------------- the arithmetic (pure)

@dataclass
class BankFacts:
    """What the sizing needs of one bank at one corner, all positive magnitudes (V)."""
    vgs_k: float          # VGS of the Vk diode (k fingers at I)
    vgs_d0: float         # VGS of the cascode (n fingers at I) with VSB = 0
    m: float              # (gm + gmb) / gm of the cascode at its VSB
    vdsat_mb: float       # mirror unit's vdsat at I
    vdsat_md: float       # cascode's vdsat at I/n per finger, at its VSB
    vgs_mb: float = 0.0   # mirror unit's VGS at I (MA's gate = MC's drain, eq. 1.18)
    vth_md: float = 0.0   # cascode finger's Vt at its VSB (for the reader)
    vth_mb: float = 0.0   # mirror unit's Vt (for the reader)


def vds_mb(f: BankFacts, m: float | None = None) -> float:
    """Eq. 1.16: VDS(MB) = VGS(MK) - VGS(MD), VGS(MD) = VGS(MD, VSB=0) + (m - 1) VDS(MB)."""
    m = f.m if m is None else m
    if not m >= 1.0:
        raise MeasureError(f"m = {m} is below 1: not a body-effect factor")
    return (f.vgs_k - f.vgs_d0) / m


def judge(facts: dict[str, BankFacts], m_design: float, margin_min=MARGIN_MIN,
          vout_max=VOUT_MAX) -> dict:
    """Per corner: VDS(MB) with the design m, margin, Vout,min and MC's margin (eq. 1.18); the worst
    corner of each (least margin, most Vout,min) by name; whether both bounds hold; the slack."""
    if not facts:
        raise MeasureError("no corner to judge")
    rows = {}
    for name, f in facts.items():
        v = vds_mb(f, m_design)
        rows[name] = {"vds": v, "margin": v - f.vdsat_mb, "vout": v + f.vdsat_md,
                      "mc_margin": f.vgs_mb - v - f.vdsat_md}
    wm = min(rows, key=lambda n: rows[n]["margin"])
    wv = max(rows, key=lambda n: rows[n]["vout"])
    wc = min(rows, key=lambda n: rows[n]["mc_margin"])
    worst_margin, worst_vout = rows[wm]["margin"], rows[wv]["vout"]
    return {"rows": rows, "worst_margin": worst_margin, "worst_vout": worst_vout,
            "margin_corner": wm, "vout_corner": wv, "mc_margin": rows[wc]["mc_margin"],
            "ok": worst_margin >= margin_min and worst_vout <= vout_max and rows[wc]["mc_margin"] > 0,
            "slack": min(worst_margin - margin_min, vout_max - worst_vout)}


@dataclass(frozen=True)
class Design:
    """One bank's choice: the finger (W, L) shared by the Vk diode and the cascodes, k fingers in the
    Vk diode, n fingers per cascode, the mirror unit (W, L)."""
    fw: float
    fl: float
    k: int
    n: int
    bw: float
    bl: float

    @property
    def drain_w(self) -> float:
        return self.n * self.fw

    @property
    def area_b(self) -> float:
        return self.bw * self.bl

    def text(self, kind: str) -> str:
        t = "nfet_01v8" if kind == "n" else "pfet_01v8_lvt"
        return (f"finger {t} W/L {self.fw:g}/{self.fl:g}, Vk diode {self.k} finger(s), cascode {self.n} "
                f"fingers, mirror unit {self.bw:g}/{self.bl:g}")


def design_m(facts: dict[str, BankFacts]) -> float:
    """The one m of a design: the largest over the corners."""
    return max(f.m for f in facts.values())


def choose(cands: dict[Design, dict[str, BankFacts]], margin_min=MARGIN_MIN, vout_max=VOUT_MAX,
           slack_aim=AIM_SLACK):
    """The design to draw, with its m and judgement.

    Among candidates that keep slack_aim to both bounds at every corner, the least cascode drain
    width (the pin's capacitance, DR-6), then the least mirror area, then the most slack; if none
    reaches the aim, the most slack, if it passes at all. Raises if nothing passes."""
    judged = [(d, design_m(f), judge(f, design_m(f), margin_min, vout_max)) for d, f in cands.items()]
    if not judged:
        raise MeasureError("no candidate design")
    aimed = [x for x in judged if x[2]["ok"] and x[2]["slack"] >= slack_aim]
    if aimed:
        return min(aimed, key=lambda x: (round(x[0].drain_w, 6), x[0].area_b, -x[2]["slack"]))
    best = max(judged, key=lambda x: x[2]["slack"])
    if not best[2]["ok"]:
        d, _, j = best
        raise MeasureError(f"no design meets both bounds; best {d}: worst margin "
                           f"{j['worst_margin'] * 1e3:.1f} mV, worst Vout {j['worst_vout'] * 1e3:.1f} mV")
    return best


def facts_for(u: Units, i: float, kind: str, d: Design, vsb_guess: float = 0.15) -> BankFacts:
    """Facts of a bank of kind 'n' (sinks) or 'p' (sources) at reference current i for design d."""
    f = gname("nf" if kind == "n" else "pf", d.fw, d.fl)
    b = gname("nm" if kind == "n" else "pm", d.bw, d.bl)
    vgs_k = u.at(f"{f}_kvgs", i / d.k)
    vgs_d0 = u.at(f"{f}_dvgs", i / d.n, 0.0)
    vsb = vsb_guess
    for _ in range(50):  # m at the cascode's own VSB = VDS(MB): a fixed point
        m = 1.0 + u.at(f"{f}_gmbs", i / d.n, vsb) / u.at(f"{f}_gm", i / d.n, vsb)
        new = (vgs_k - vgs_d0) / m
        if not u.vsb[0] <= new <= u.vsb[-1]:
            raise MeasureError(f"{d}: VDS(MB) {new:g} V outside the VSB sweep")
        if abs(new - vsb) < 1e-6:
            break
        vsb = new
    else:
        raise MeasureError(f"{d}: VDS(MB) did not converge")
    return BankFacts(vgs_k, vgs_d0, m, u.at(f"{b}_vdsat", i), u.at(f"{f}_vdsat", i / d.n, vsb),
                     u.at(f"{b}_vgs", i), u.at(f"{f}_vth", i / d.n, vsb), u.at(f"{b}_vth", i))


def designs(kind: str) -> list[Design]:
    fingers = N_FINGERS if kind == "n" else P_FINGERS
    mirrors = N_MIRRORS if kind == "n" else P_MIRRORS
    out = []
    for w, l in fingers:
        for k in K_CHOICES:
            for n in range(2 * k, N_MAX_RATIO * k + 1):
                if n * w > W_MAX:
                    continue
                for wb, lb in mirrors:
                    out.append(Design(w, l, k, n, wb, lb))
    return out


# ---------------------------------------------------------------- the design in ip/

def drawn() -> dict[str, Design]:
    """The design that ip/ holds, read by nets: sink 0's and source 0's MB and MD, and the Vk diodes."""
    from kbias.probe import TOP_LINE, groups
    devs = flatten([ROOT / "ip" / f"{f}.spice" for f in IP_FILES], TOP_LINE)
    gr = groups(devs)
    out = {}
    for kind, tag, net, rail, model in (("n", "snk", "xdut.vkn", "0", NFET),
                                        ("p", "src", "xdut.vkp", "vdd", PFET_LVT)):
        md, mb = gr[f"{tag}0_md"], gr[f"{tag}0_mb"]
        mk = [x for x in find(devs, d=net, g=net, s=rail) if x.model == model]
        if not mk:
            raise MeasureError(f"no Vk diode on {net} in ip/")
        geo = {(float(x.params["w"]), float(x.params["l"])) for x in md + mk}
        if len(geo) != 1:
            raise MeasureError(f"{tag}: the Vk diode and the cascode do not share one finger: {sorted(geo)}")
        if len(mb) != 1:
            raise MeasureError(f"{tag}: mirror unit is {len(mb)} devices, want 1")
        (fw, fl), = geo
        out[kind] = Design(fw, fl, len(mk), len(md), float(mb[0].params["w"]), float(mb[0].params["l"]))
    return out


# ---------------------------------------------------------------- runs

def simulate(names: list[str], out: Path, g: Geoms = Geoms()) -> dict:
    """Run decks A (start-up out and in) and B at each named corner, 2 at a time; return the results:
    res[corner] = {corner, ref, macro (values), mid, edge (Units)}."""
    cs = [c for c in corners() if c["name"] in names]
    missing = set(names) - {c["name"] for c in cs}
    if missing:
        raise MeasureError(f"no such corner(s): {sorted(missing)}")
    jobs = []
    for c in cs:
        jobs.append((c["name"], "ref", out / c["name"] / "ref", deck_macro(c, startup=False)))
        jobs.append((c["name"], "macro", out / c["name"] / "macro", deck_macro(c, startup=True)))
        jobs.append((c["name"], "units", out / c["name"] / "units", deck_units(c, g)))
    with ThreadPoolExecutor(max_workers=2) as ex:
        done = list(ex.map(lambda j: run_deck(j[2], j[3]), jobs))
    res = {c["name"]: {"corner": c} for c in cs}
    for (name, kind, _, _), folder in zip(jobs, done):
        if kind == "units":
            res[name]["mid"] = read_units(folder / "units_mid.txt", g)
            res[name]["edge"] = read_units(folder / "units_edge.txt", g)
        else:
            res[name][kind] = read_values(folder / "values.txt")
    return res


def simulate_crossings(out: Path) -> dict:
    """The whole macro's operating point (deck A, start-up in) at each crossing corner, 2 at a time:
    xres[corner] = values."""
    cs = crossing_corners()
    jobs = [(c["name"], out / c["name"] / "macro", deck_macro(c, startup=True)) for c in cs]
    with ThreadPoolExecutor(max_workers=2) as ex:
        done = list(ex.map(lambda j: run_deck(j[1], j[2]), jobs))
    return {name: read_values(folder / "values.txt") for (name, _, _), folder in zip(jobs, done)}


def headroom_table(res: dict, xres: dict) -> list[str]:
    """The reference's headroom at the locked corners (res) and the crossings (xres)."""
    ops = {nm: r["macro"] for nm, r in res.items()}
    ops.update(xres)
    rows = {nm: headroom(v) for nm, v in ops.items()}
    dev, nm, m = least_headroom(rows)
    lines = ["## Reference headroom", "",
             "The whole macro's operating point (start-up in, pins at 0.9 V) at the locked corners and at "
             "the crossings of crossings/crossings.toml: |VDS| and |VDS| - |VDSAT| in mV of MN1 (the "
             "one-VGS input under its cascode), MN2 (one of its four units, RS below it) and MP1 (under its "
             "lvt cascode). The reference is not sized by this step; its cascodes are chosen in "
             "ip/kb_ref.spice, and this table shows their headroom.", "",
             "| corner | I_ref uA | " + " | ".join(f"{d} VDS | {d} margin" for d in REF_DEVICES) + " |",
             "|---|---|" + "---|---|" * len(REF_DEVICES)]
    for name, r in rows.items():
        lines.append(f"| {name} | {ops[name]['iref'] * 1e6:.3f} | "
                     + " | ".join(f"{r[d][0] * 1e3:.0f} | {r[d][1] * 1e3:.0f}" for d in REF_DEVICES) + " |")
    lines += ["", f"Least margin: {dev} {m * 1e3:.0f} mV at {nm}.", ""]
    return lines


def bank_facts(res: dict, kind: str, d: Design, level: str = "edge") -> dict[str, BankFacts]:
    return {nm: facts_for(r[level], r["ref"]["iref"], kind, d) for nm, r in res.items()}


def size_bank(res: dict, kind: str):
    cands = {}
    for d in designs(kind):
        try:
            cands[d] = bank_facts(res, kind, d)
        except MeasureError:
            continue  # a current or VDS outside the sweeps
    d, m_d, j = choose(cands)
    return d, m_d, j, cands


def prediction(res: dict, kind: str, d: Design) -> dict[str, tuple[float, float]]:
    """DR-2: per corner, (predicted VDS(MB) with the corner's own m, pins at 0.9 V; the macro's op)."""
    sim = "vds_mb" if kind == "n" else "vsd_mbp"
    facts = bank_facts(res, kind, d, level="mid")
    return {nm: (vds_mb(f), res[nm]["macro"][sim]) for nm, f in facts.items()}


# ---------------------------------------------------------------- report

def table(res: dict, kind: str, facts: dict, j: dict) -> list[str]:
    vd = "VDS" if kind == "n" else "VSD"
    vo = "Vout,min" if kind == "n" else "VDD-Vout,max"
    out = [f"| corner | I_ref uA | Vt(MD) | Vt(MB) | VGS(MK) | VGS(MD,VSB=0) | m | {vd}(MB) | vdsat(MB) "
           f"| margin mV | vdsat(MD) | {vo} mV | MC margin mV |",
           "|" + "---|" * 13]
    for name, f in facts.items():
        row = j["rows"][name]
        out.append(
            f"| {name} | {res[name]['ref']['iref'] * 1e6:.3f} | {f.vth_md:.4f} | {f.vth_mb:.4f} "
            f"| {f.vgs_k:.4f} | {f.vgs_d0:.4f} | {f.m:.4f} | {row['vds']:.4f} | {f.vdsat_mb:.4f} "
            f"| {row['margin'] * 1e3:.1f} | {f.vdsat_md:.4f} | {row['vout'] * 1e3:.1f} "
            f"| {row['mc_margin'] * 1e3:.0f} |")
    return out


def report(res: dict, cmd: str, xres: dict | None = None) -> str:
    ip = drawn()
    lines = ["# Bank sizing", "",
             f"Generated by `{cmd}` (kbias/size.py); do not edit by hand.", "",
             "Schematic unit devices and the schematic macro's DC operating point at each corner; "
             "no extracted layout.", "",
             f"Bounds, at every corner: VDS(MB) - VDSAT(MB) >= {MARGIN_MIN * 1e3:.0f} mV (least at the "
             f"smallest overdrive) and Vout,min = VDS(MB) + VDSAT(MD) <= {VOUT_MAX * 1e3:.0f} mV (most at "
             "the largest); the same for the sources in VSD (VDD - Vout,max); MC, MC_p saturated (eq. 1.18). "
             "Evaluated with each cascode's drain at its pin's compliance edge (sinks 0.4 V, sources "
             "VDD - 0.4 V), where its VDS, and so the margin, is least. Chosen: the least cascode drain "
             f"width (pin capacitance, DR-6) among the designs with {AIM_SLACK * 1e3:.0f} mV to spare on "
             "both bounds, then the least mirror area; where none has, the most slack.", ""]
    chosen = {}
    for kind, bank in (("n", "Sinks (kb_sink, kb_vkn)"), ("p", "Sources (kb_src, kb_vkp)")):
        d, m_d, j, cands = size_bank(res, kind)
        chosen[kind] = d
        vo = "Vout,min" if kind == "n" else "VDD-Vout,max"
        lines += [f"## {bank}", "",
                  f"Chosen: {d.text(kind)}; density ratio {d.n / d.k:g}; design m = {m_d:.4f} (largest "
                  f"over the corners); worst margin {j['worst_margin'] * 1e3:.1f} mV ({j['margin_corner']}), "
                  f"worst {vo} {j['worst_vout'] * 1e3:.1f} mV ({j['vout_corner']}); slack "
                  f"{j['slack'] * 1e3:.1f} mV: "
                  + ("the aim is met." if j["slack"] >= AIM_SLACK else
                     f"no candidate keeps the {AIM_SLACK * 1e3:.0f} mV aim, this one keeps the most."), "",
                  f"ip/ holds: {ip[kind].text(kind)}"
                  + (" (the chosen design)." if ip[kind] == d else " (NOT the chosen design)."), "",
                  "Neighbours (same finger, Vk diode and mirror unit):", ""]
        for dn in range(max(2 * d.k, d.n - 3), d.n + 4):
            alt = Design(d.fw, d.fl, d.k, dn, d.bw, d.bl)
            if alt not in cands:
                continue
            mj = judge(cands[alt], design_m(cands[alt]))
            lines.append(f"- n = {dn}: worst margin {mj['worst_margin'] * 1e3:.1f} mV, worst {vo} "
                         f"{mj['worst_vout'] * 1e3:.1f} mV{'  <- chosen' if dn == d.n else ''}")
        lines += ["", "Best of each finger geometry (any k, n, mirror unit):", ""]
        for fw, fl in (N_FINGERS if kind == "n" else P_FINGERS):
            sub = {dd: f for dd, f in cands.items() if (dd.fw, dd.fl) == (fw, fl)}
            if not sub:
                continue
            try:
                dg, _, jg = choose(sub)
                lines.append(f"- {fw:g}/{fl:g}: k {dg.k}, n {dg.n}, mirror {dg.bw:g}/{dg.bl:g}: margin "
                             f"{jg['worst_margin'] * 1e3:.1f} mV, {vo} {jg['worst_vout'] * 1e3:.1f} mV, "
                             f"drain W {dg.drain_w:g} um")
            except MeasureError as exc:
                lines.append(f"- {fw:g}/{fl:g}: {exc}")
        lines += ["", "Per corner, the chosen design, pins at the compliance edge:", ""]
        lines += table(res, kind, cands[d], j) + [""]
        vd = "VDS" if kind == "n" else "VSD"
        lines += [f"DR-2 check, the design in ip/, pins at 0.9 V: {vd}(MB) predicted by eq. 1.16 with the "
                  "corner's own m, against the schematic macro's operating point:", "",
                  "| corner | predicted mV | macro op mV | difference mV |", "|---|---|---|---|"]
        for nm, (p, s) in prediction(res, kind, ip[kind]).items():
            lines.append(f"| {nm} | {p * 1e3:.1f} | {s * 1e3:.1f} | {(p - s) * 1e3:+.1f} |")
        lines.append("")

    dn, dp = chosen["n"], chosen["p"]
    lines += [
        "## Devices", "",
        f"- MA, MB: nfet_01v8 W/L {dn.bw:g}/{dn.bl:g} = {dn.area_b:g} um2: >= 70 um2 (DR-4); its vdsat "
        "sets the margin column",
        f"- MK: {dn.k} finger(s) nfet_01v8 W/L {dn.fw:g}/{dn.fl:g}: the Vk diode, the cascodes' own finger (DR-2)",
        f"- MC, MD: {dn.n} fingers nfet_01v8 W/L {dn.fw:g}/{dn.fl:g}: density ratio {dn.n}:{dn.k} to MK sets "
        "VDS(MB); kb_ref's NMOS cascodes are sized in ip/kb_ref.spice (no Vk relation there)",
        f"- MA_p, MB_p: pfet_01v8 W/L {dp.bw:g}/{dp.bl:g} = {dp.area_b:g} um2: >= 210 um2 (DR-4), best "
        "matching type (DR-3)",
        f"- MKP: {dp.k} finger(s) pfet_01v8_lvt W/L {dp.fw:g}/{dp.fl:g}: the source Vk diode (DR-2, DR-3)",
        f"- MC_p, MD_p: {dp.n} fingers pfet_01v8_lvt W/L {dp.fw:g}/{dp.fl:g}: ratio {dp.n}:{dp.k} sets "
        "VSD(MB_p); kb_ref's PMOS cascodes are sized in ip/kb_ref.spice",
        "",
        "I_ref: MN1's drain current in the DC operating point of the ip/ macro with its start-up instance "
        "left out (the conducting state; PD low through 1 kOhm, pins held at 0.9 V). The macro op of the "
        "DR-2 check is the whole macro as drawn, start-up in (at a corner where it does not start, that "
        "row compares with a macro that does not conduct).",
        "",
        "Reference current of the whole macro as drawn (uA), and the start-up injector's current (A): "
        + ", ".join(f"{nm} {r['macro']['iref'] * 1e6:.3f} / {r['macro']['inject']:.3g}"
                    for nm, r in res.items()),
        "",
    ]
    if xres is not None:
        lines += headroom_table(res, xres)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(c["name"] for c in corners()))
    ap.add_argument("--out", default=str(ROOT / "docs" / "sizing.md"))
    ap.add_argument("--build", default=str(ROOT / "build" / "size"))
    argv = sys.argv[1:] if argv is None else argv
    a = ap.parse_args(argv)
    try:
        res = simulate(a.corners.split(","), Path(a.build))
        xres = simulate_crossings(Path(a.build) / "crossings")
        text = report(res, " ".join(["python3 -m kbias.size"] + argv), xres)
    except MeasureError as exc:
        print(f"kbias.size: {exc}", file=sys.stderr)
        return 1
    print(text)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
