# ============================================================================
# loop.py  Reference loop gain, broken at nb by Tian's probe
# ============================================================================
"""Command bench: the loop gain of kb_ref's constant-gm loop at the operating point.

The loop (MN1 diode at nb, MN2 on RS, MP2 diode at pb, MP1 and MPC1 back into nb) is broken at
nb, at MPC1's drain, by Tian's probe: a series source vlp from nb (the receiver: MNC1's drain and
the gates of MN1, MN2, MNL1, MNL2) to nbd (MPC1's drain, the drive) and a current source ilp
into nb, both 0 at DC, so the operating point is the product's. Two AC runs (vlp driven, then
ilp driven) give T (kbias.loopgain) with both sides' loading kept.

The macro here is its schematic, not the extracted layout: the break sits inside the drawn cell,
so the bench derives a split copy of ip/kb_ref, kb_core, kb_vkn, kb_sink and the top level
ip/kunzite_bias at each run by text substitution (split_netlist), and takes kb_startup, kb_vkp,
kb_src and kb_pd from ip/ (BLOCK_FILES). From $SIGNOFF_NETLIST, the extracted macro, it takes each
bias net's wiring capacitance (WIRED_NETS) and puts it on the split top level's net to vss
(wire_loads), so the loop sees the drawn macro's load on its nodes.
The loads' two common rails start at SINK_RAIL and SOURCE_RAIL; after a first power-up
`loop.py rails` (in the deck) moves each by its pins' mean distance from 0.9 V, and the operating
point comes from a second power-up onto those rails.

dc_gain     T at 1 Hz, signed, in the convention in which the closed loop goes as 1 / (1 - T):
            a positive-feedback loop of gain 0.6 prints 0.6
peak_gain   largest |T| over 1 Hz .. 1 GHz; below 1, the loop cannot oscillate or latch
peak_mhz    the frequency of peak_gain, in MHz
hand_gain   gm2 / (1 + gm2 RS) / gm1 from MN1's and MN2's operating points
hand_body_gain   the same with MN2's body effect: gm2 / (1 + (gm2 + gmbs2) RS) / gm1
NET_wire_ff the extracted wiring capacitance put on each of WIRED_NETS (fF)
iref_ua     MPC1's drain current at the operating point (the reference branch), in uA
pin_min_v, pin_max_v   the lowest and highest of the twelve pins at the operating point

No figure unless the reference branch carries more than half of 5 uA, the probe holds nb and
nbd together at DC, and every pin sits within PIN_TOL of 0.9 V.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kbias import loopgain  # noqa: E402
from kbias.measure import (Device, MeasureError, command_main, find, flatten, net_capacitance,  # noqa: E402
                           read_table, run_ngspice)
from kbias.probe import NFET, groups  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
I_DESIGN = 5e-6
V_EDGE = 0.9
PIN_TOL = 0.01
SINK_RAIL = 2.0
SOURCE_RAIL = 0.2
F_LO, F_HI, PER_DECADE = 1.0, 1e9, 20
N_SINK, N_SRC = 8, 4
PINS = [f"isnk{k}" for k in range(N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]
EN_PINS = [f"{pin}_en" for pin in PINS]
TOP_LINE = ("xdut vdd 0 pd " + " ".join(PINS) + " trim0 trim1 trim2 trim3 " + " ".join(EN_PINS)
            + " nb nbd kunzite_bias")
SPLIT_FILES = ["kb_ref", "kb_vkn", "kb_sink", "kb_core", "kunzite_bias"]
BLOCK_FILES = [ROOT / "ip" / f"{name}.spice" for name in ("kb_startup", "kb_vkp", "kb_src", "kb_pd")]
WIRED_NETS = ["nb", "pb", "nbs", "vkn", "pbs", "vkp"]
DRIVE = "nbd"
# the same instance with nb and nbd named as inside the product's top level, for kbias.probe.groups
FLATTEN_LINE = TOP_LINE.replace(" nb nbd ", " xdut.nb xdut.nbd ")


# ------------------------------------------------------------------ split netlist

def _words(line: str) -> list[str]:
    return line.split(";", 1)[0].split()


def _subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    """Line indices of '.subckt NAME' and its '.ends'."""
    heads = [k for k, ln in enumerate(lines)
             if len(_words(ln)) > 1 and _words(ln)[0].lower() == ".subckt" and _words(ln)[1].lower() == name]
    if len(heads) != 1:
        raise MeasureError(f"{len(heads)} definitions of subckt {name}, want 1")
    start = heads[0]
    for k in range(start + 1, len(lines)):
        w = _words(lines[k])
        if w and w[0].lower() == ".ends":
            return start, k
    raise MeasureError(f"subckt {name} has no .ends")


def _uses(lines: list[str], span: tuple[int, int], net: str) -> bool:
    return any(net in (w.lower() for w in _words(lines[k])) for k in range(span[0], span[1] + 1))


def _add_port(lines: list[str], name: str, ports: list[str]) -> None:
    span = _subckt_span(lines, name)
    for port in ports:
        if _uses(lines, span, port):
            raise MeasureError(f"subckt {name} already uses the net {port}")
    lines[span[0]] = lines[span[0]].rstrip() + " " + " ".join(ports)


def _instance(lines: list[str], span: tuple[int, int], test, what: str) -> int:
    hits = [k for k in range(span[0] + 1, span[1]) if _words(lines[k]) and test(_words(lines[k]))]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} lines for {what}, want 1")
    k = hits[0]
    if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
        raise MeasureError(f"{what} continues on a '+' line, which the split does not handle")
    return k


def _add_net(lines: list[str], parent: str, cell: str, net: str) -> None:
    """Insert net before the cell name of the one instance of cell inside parent."""
    span = _subckt_span(lines, parent)
    k = _instance(lines, span, lambda w: w[0][0].lower() == "x" and w[-1].lower() == cell,
                  f"the instance of {cell} in {parent}")
    w = lines[k].split()
    lines[k] = " ".join(w[:-1] + [net, w[-1]])


def split_netlist(texts: dict[str, str]) -> str:
    """kb_ref, kb_vkn, kb_sink, kb_core and kunzite_bias with nb split at MPC1's drain.

    XMPC1's drain becomes nbd, a new last port of kb_ref and kb_core; kunzite_bias gains the
    ports nb and nbd. Every other line is the source's own."""
    missing = [name for name in SPLIT_FILES if name not in texts]
    if missing:
        raise MeasureError(f"no text for {', '.join(missing)}")
    ref = texts["kb_ref"].splitlines()
    span = _subckt_span(ref, "kb_ref")
    ports = [w.lower() for w in _words(ref[span[0]])[2:]]
    if "nb" not in ports:
        raise MeasureError("kb_ref has no port nb")
    k = _instance(ref, span, lambda w: w[0].lower() == "xmpc1", "XMPC1 in kb_ref")
    words = ref[k].split()
    if len(words) < 6 or words[1].lower() != "nb":
        raise MeasureError(f"XMPC1's drain is not nb: {ref[k].strip()!r}")
    _add_port(ref, "kb_ref", [DRIVE])
    ref[k] = " ".join([words[0], DRIVE] + words[2:])

    core = texts["kb_core"].splitlines()
    _add_port(core, "kb_core", [DRIVE])
    _add_net(core, "kb_core", "kb_ref", DRIVE)

    top = texts["kunzite_bias"].splitlines()
    span = _subckt_span(top, "kunzite_bias")
    if not _uses(top, span, "nb"):
        raise MeasureError("kunzite_bias has no net nb")
    if "nb" in (w.lower() for w in _words(top[span[0]])):
        raise MeasureError("nb is already a port of kunzite_bias")
    top[span[0]] = top[span[0]].rstrip() + " nb"
    _add_port(top, "kunzite_bias", [DRIVE])
    _add_net(top, "kunzite_bias", "kb_core", DRIVE)

    parts = {"kb_ref": ref, "kb_core": core, "kunzite_bias": top,
             "kb_vkn": texts["kb_vkn"].splitlines(), "kb_sink": texts["kb_sink"].splitlines()}
    out = ["* kb_core and the top level with nb split at MPC1's drain, written by benches/loop.py"]
    for name in SPLIT_FILES:
        out += parts[name] + [""]
    return "\n".join(out) + "\n"


def read_sources(root: Path) -> dict[str, str]:
    texts = {}
    for name in SPLIT_FILES:
        path = root / "ip" / f"{name}.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        texts[name] = path.read_text()
    return texts


# ------------------------------------------------------------------ devices

def loop_devices(files: list[Path]) -> dict[str, list[Device]]:
    """MN1 (ref) and MN2's units (g = nb, source off vss) of the split netlist."""
    devices = flatten(files, FLATTEN_LINE)
    mn1 = groups(devices)["ref"]
    mn2 = [d for d in find(devices, g="xdut.nb") if d.model == NFET and d.s != "0"]
    if not mn2:
        raise MeasureError("no MN2 unit (g = nb, source on RS) in the split netlist")
    if len({d.s for d in mn2}) != 1:
        raise MeasureError(f"MN2's units sit on more than one source net: {sorted({d.s for d in mn2})}")
    return {"mn1": mn1, "mn2": mn2}


def op_vectors(found: dict[str, list[Device]]) -> list[str]:
    """The operating-point vectors of the loop devices, in the order figures() reads them."""
    vecs = [f"v({found['mn2'][0].s})"]
    for group in ("mn1", "mn2"):
        for dev in found[group]:
            vecs += [dev.op("id"), dev.op("gm"), dev.op("gmbs")]
    return vecs


# ------------------------------------------------------------------ deck

def deck_text(header: Path, split: Path, vectors: list[str]) -> str:
    sinks = "\n".join(f"xls{k} rails isnk{k} kb_load_sink" for k in range(N_SINK))
    sources = "\n".join(f"xlr{k} railr isrc{k} kb_load_src" for k in range(N_SRC))
    pins = " ".join(f"v({p})" for p in PINS)
    save = " ".join(v for v in vectors if v.startswith("@"))
    ac = f"ac dec {PER_DECADE} {F_LO:g} {F_HI:g}"
    return f"""kunzite-bias loop: the reference loop's gain, broken at nb
* ============================================================================
* loop.sp  Reference loop gain by Tian's probe, 1 Hz to 1 GHz
* ============================================================================
.include {header}
.include {split}
{chr(10).join(f".include {f}" for f in BLOCK_FILES)}
.include {ROOT}/benches/loads.spice
.include {ROOT}/benches/trim.spice
.include {ROOT}/benches/enables.spice
.option method=gear

* supply, PD and the macro
vsup vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
{TOP_LINE}
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd {" ".join(EN_PINS)} kb_en_on

* probe: 0 V and 0 A at DC
vlp nb nbd dc 0 ac 1
ilp 0 nb dc 0 ac 0

* loads on fixed rails
vrs rails 0 dc {SINK_RAIL} pwl(0 0 10u {SINK_RAIL})
vrr railr 0 dc {SOURCE_RAIL} pwl(0 0 10u {SOURCE_RAIL})
{sinks}
{sources}

.control
set num_threads=1
set wr_singlescale

* power-up, rails moved to put the pins at 0.9 V, power-up again
tran 100n 40u uic
wrdata loop_pins.txt v(rails) v(railr) {pins}
shell python3 {ROOT}/benches/loop.py rails
source loop_rails.ngs
tran 100n 40u uic

* operating point seeded from the power-up
wrnodev loop_nodes.txt
shell python3 {ROOT}/kbias/nodeset.py loop_nodes.txt loop.sp loop_point.sp
source loop_point.sp
source loop_rails.ngs
save all {save}
op
wrdata loop_op.txt i(vlp) v(nb) v(nbd) {pins} {" ".join(vectors)}

* voltage injection, then current injection
{ac}
wrdata loop_acv.txt v(nb) i(vlp)
alter vlp acmag = 0
alter ilp acmag = 1
{ac}
wrdata loop_aci.txt v(nb) i(vlp)
.endc
.end
"""


# ------------------------------------------------------------------ rails

def rails_script(pins: np.ndarray) -> str:
    """alter lines that move the rails by the pins' mean offset from 0.9 V.

    pins: the last row of [time, v(rails), v(railr), v(pin) for the twelve pins]. A sink pin sits
    a VSG below its rail and a source pin a VGS above its own, so each follows its rail one for one."""
    if pins.shape != (3 + len(PINS),):
        raise MeasureError(f"pin row has {pins.shape} values, want {3 + len(PINS)}")
    sink = pins[1] + V_EDGE - float(np.mean(pins[3:3 + N_SINK]))
    source = pins[2] + V_EDGE - float(np.mean(pins[3 + N_SINK:]))
    lines = ["*ng_script"]
    for name, value in (("vrs", sink), ("vrr", source)):
        lines += [f"alter {name} dc = {value:.6f}", f"alter @{name}[pwl] = [ 0 0 10u {value:.6f} ]"]
    return "\n".join(lines) + "\n"


def rails(folder: Path) -> None:
    table = read_table(folder / "loop_pins.txt", ncols=1 + 2 + len(PINS))
    (folder / "loop_rails.ngs").write_text(rails_script(table[-1]))


# ------------------------------------------------------------------ figures

def op_point(row: np.ndarray, n_mn1: int, n_mn2: int) -> dict[str, float]:
    """Reference current, probe and pin checks, and the hand estimate from one op row.

    row: scale, i(vlp), v(nb), v(nbd), twelve pins, v(MN2's source), then id, gm and gmbs of each
    MN1 unit and each MN2 unit."""
    want = 1 + 3 + len(PINS) + 1 + 3 * (n_mn1 + n_mn2)
    if row.shape != (want,):
        raise MeasureError(f"operating point row has {row.shape} values, want {want}")
    iref = abs(row[1])
    if not iref > 0.5 * I_DESIGN:
        raise MeasureError(f"reference branch carries {iref * 1e6:.3g} uA: not the live operating point")
    if abs(row[2] - row[3]) > 1e-6:
        raise MeasureError(f"the probe holds {row[2] - row[3]:.3g} V across nb at DC, not 0")
    pins = row[4:4 + len(PINS)]
    for name, v in zip(PINS, pins):
        if abs(v - V_EDGE) > PIN_TOL:
            raise MeasureError(f"{name} sits at {v:.3f} V, not within {PIN_TOL} V of {V_EDGE} V")
    k = 4 + len(PINS)
    v_rs = row[k]
    dev = row[k + 1:].reshape(-1, 3)
    id1, gm1 = dev[:n_mn1, 0].sum(), dev[:n_mn1, 1].sum()
    id2, gm2, gmb2 = dev[n_mn1:, 0].sum(), dev[n_mn1:, 1].sum(), dev[n_mn1:, 2].sum()
    if not (id1 > 0 and id2 > 0 and gm1 > 0 and gm2 > 0 and v_rs > 0):
        raise MeasureError(f"MN1 or MN2 is off: id {id1:.3g} / {id2:.3g} A, gm {gm1:.3g} / {gm2:.3g} S")
    rs = v_rs / id2
    return {"iref_ua": iref * 1e6, "hand_gain": gm2 / (1 + gm2 * rs) / gm1,
            "hand_body_gain": gm2 / (1 + (gm2 + gmb2) * rs) / gm1,
            "pin_min_v": float(pins.min()), "pin_max_v": float(pins.max())}


def figures(run: Path, n_mn1: int, n_mn2: int) -> dict[str, float]:
    ncols = 1 + 3 + len(PINS) + 1 + 3 * (n_mn1 + n_mn2)
    op = read_table(run / "loop_op.txt", ncols=ncols)
    if op.shape[0] != 1:
        raise MeasureError(f"operating point table has {op.shape[0]} rows, want 1")
    point = op_point(op[0], n_mn1, n_mn2)
    f, t = loopgain.loop_gain(read_table(run / "loop_acv.txt"), read_table(run / "loop_aci.txt"))
    out = loopgain.figures(f, t, F_LO, F_HI)
    out.update(point)
    return out


# ------------------------------------------------------------------ run


def wire_loads(netlist: Path) -> dict[str, float]:
    """Each of WIRED_NETS' summed wiring capacitance (F) in the extracted kunzite_bias."""
    return net_capacitance(netlist, "kunzite_bias", WIRED_NETS)


def with_loads(text: str, loads: dict[str, float]) -> str:
    """The split netlist with one capacitor to vss a net before kunzite_bias's .ends."""
    lines = text.splitlines()
    k = _subckt_span(lines, "kunzite_bias")[1]
    cards = [f"Cwire_{net} {net} vss {value:.6g}" for net, value in loads.items()]
    return "\n".join(lines[:k] + cards + lines[k:]) + "\n"


def run(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    for path in [header, netlist] + BLOCK_FILES:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    loads = wire_loads(netlist)
    split = folder / "loop_core.spice"
    split.write_text(with_loads(split_netlist(read_sources(ROOT)), loads))
    found = loop_devices([split] + BLOCK_FILES)
    deck = folder / "loop.sp"
    deck.write_text(deck_text(header, split, op_vectors(found)))
    for name in ("loop_pins.txt", "loop_rails.ngs", "loop_nodes.txt", "loop_point.sp", "loop_op.txt",
                 "loop_acv.txt", "loop_aci.txt"):
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, deck.name)
    out = figures(folder, len(found["mn1"]), len(found["mn2"]))
    out.update({f"{net}_wire_ff": value * 1e15 for net, value in loads.items()})
    return out


def main(argv: list[str]) -> int:
    if argv[1:] == ["rails"]:
        # deck step, in the run folder
        try:
            rails(Path("."))
        except MeasureError as exc:
            print(f"loop rails: {exc}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: loop.py [rails]", file=sys.stderr)
        return 2
    return command_main("loop", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"],
                        lambda env: run(Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                                        Path(env["SIGNOFF_NETLIST"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
