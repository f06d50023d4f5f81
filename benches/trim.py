# ============================================================================
# trim.py  Trim search at 27 C, code table, trimmed corner currents
# ============================================================================
"""Command bench of the current trim, once a corner in $SIGNOFF_DIR.

The tester's run is at 27 C and 1.8 V with the corner's process and resistor models: isnk0 is held
at 0.9 V by the tester's source, whose current is the measured figure, and the other outputs sit on
their loads. kbias.trim's search picks the code (each point a step of the deck, `trim.py step`),
then the deck takes all sixteen codes. A second deck applies the found code at the corner's own
supply and temperature and reads every output.

code               the found code
dev27_pct          isnk0 at the found code, 27 C, signed % from 5 uA
dev_corner_pct     the same at the corner's supply and temperature
worst_corner_pct   the largest |deviation| of the twelve outputs there
step_max_pct, step_min_pct   largest and smallest |step| between neighbouring codes, % of the lower code
monotonic          1 when every step has the same sign
i_code0_ua, i_code15_ua   isnk0 at codes 0 and 15, 27 C
reset_dev27_pct    isnk0 at the reset code (kbias.trim.RESET_CODE), 27 C, signed %

trim_codes.txt holds the 27 C code table. A point off its live state, a log with a gmin or source
stepping note, or an analysis at another temperature gives no figure and exit 1.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kbias import trim  # noqa: E402
from kbias.measure import MeasureError, command_main, find, flatten, read_table, run_ngspice  # noqa: E402
from kbias.probe import netlist_files  # noqa: E402
from kbias.tempsweep import stepping_notes  # noqa: E402

T_TESTER, VDD_TESTER = 27.0, 1.8
V_PIN = 0.9
PIN_WINDOW = 0.2
MATCH_PCT = 0.05
SINK_RAIL = 0.9 + 1.15
SOURCE_RAIL = 0.25
N_SINK, N_SRC = 8, 4
LOADED = [f"isnk{k}" for k in range(1, N_SINK)] + [f"isrc{k}" for k in range(N_SRC)]
METERS = [f"vms{k}" for k in range(1, N_SINK)] + [f"vmr{k}" for k in range(N_SRC)]
OUTPUTS = ["isnk0"] + LOADED
POINT = "i(vforce) v(vdd) v(isnk0) " + " ".join(f"v({p}) i({m})" for p, m in zip(LOADED, METERS))
POINT_COLS = 1 + 3 + 2 * len(LOADED)
SAR_STEPS = 7
EN_PINS = " ".join(f"{pin}_en" for pin in "isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3".split())
TOP_LINE = ("xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 "
            "trim0 trim1 trim2 trim3 " + EN_PINS + " kunzite_bias")

DECK_27 = "trim_27.sp"
DECK_CORNER = "trim_corner.sp"
HISTORY = "trim_search.txt"
PENDING = "trim_search_code.txt"
SEARCH_OP = "trim_search_op.txt"
STEP_SCRIPT = "trim_step.ngs"
TABLE = "trim_codes.txt"
FREE = "trim_free.txt"


# ------------------------------------------------------------------ decks

def code_lines(code: int, high: str) -> list[str]:
    """alter lines that put the code on the four trim sources."""
    return [f"alter vt{k} dc = {high if code >> k & 1 else 0}" for k in range(4)]


def netlist(header: Path, cells: Path, temp: str, supply: str, code: int, title: str) -> str:
    """The tester fixture: macro, trim sources at code, forcing source on isnk0, loads."""
    trims = []
    for k in range(4):
        level = supply if code >> k & 1 else "0"
        trims += [f"vt{k} tdrv{k} 0 dc {level} pwl(0 0 10u {level})", f"rt{k} tdrv{k} trim{k} 1k"]
    sinks = []
    for k in range(1, N_SINK):
        sinks += [f"vms{k} rails rs{k} 0", f"xls{k} rs{k} isnk{k} kb_load_sink"]
    sources = []
    for k in range(N_SRC):
        sources += [f"vmr{k} rr{k} railr 0", f"xlr{k} rr{k} isrc{k} kb_load_src"]
    temp_line = f".temp {temp}\n" if temp else ""
    includes = "\n".join(f".include {f}" for f in netlist_files(ROOT, cells))
    return f"""kunzite-bias trim: {title}
* ============================================================================
* {title}
* ============================================================================
.include {header}
{temp_line}{includes}
.include {ROOT}/benches/loads.spice
.include {ROOT}/benches/enables.spice
.option method=gear

* supply, PD and the macro
vsup vdd 0 dc {supply} pwl(0 0 10u {supply})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
{TOP_LINE}
xen vdd {EN_PINS} kb_en_on

* trim pins, each from its own source through 1 kOhm
{chr(10).join(trims)}

* tester on isnk0
vforce isnk0 0 dc {V_PIN} pwl(0 0 10u {V_PIN})

* sink loads, read by 0 V sources
vrs rails 0 dc {SINK_RAIL:g} pwl(0 0 10u {SINK_RAIL:g})
{chr(10).join(sinks)}

* source loads, read by 0 V sources
vrr railr 0 dc {SOURCE_RAIL:g} pwl(0 0 10u {SOURCE_RAIL:g})
{chr(10).join(sources)}
"""


def power_up(deck: str, tag: str) -> str:
    """Power-up transient, then a copy of the netlist seeded with its node voltages.

    A plain .op of the macro falls back to gmin stepping, so every operating point here runs on
    the seeded copy. The trim nets are left free in it: a seed at another code's logic levels
    stalls Newton as well."""
    return f"""* power-up, then the seeded copy
tran 100n 40u uic
wrnodev {tag}_nodes.txt
shell python3 {ROOT}/kbias/nodeset.py {tag}_nodes.txt {deck} {tag}_point.sp {FREE}
source {tag}_point.sp
"""


def free_nets(cells: Path) -> list[str]:
    """The trim pins, their bench drivers, and the switch gates that each pin's inverter drives."""
    devices = flatten(netlist_files(ROOT, cells), TOP_LINE)
    nets = []
    for k in range(4):
        gates = {n for d in find(devices, g=f"trim{k}") for n in (d.d, d.s)} - {"vdd", "0"}
        if len(gates) != 1:
            raise MeasureError(f"trim{k} drives {sorted(gates)}, want one switch gate")
        nets += [f"trim{k}", f"tdrv{k}", gates.pop()]
    return nets


def deck_27(header: Path, cells: Path) -> str:
    high = f"{VDD_TESTER:g}"
    search = "".join(f"shell python3 {ROOT}/benches/trim.py step\nsource {STEP_SCRIPT}\n"
                     for _ in range(SAR_STEPS))
    table = ""
    for code in range(trim.N_CODES):
        table += "\n".join(code_lines(code, high)) + f"\nop\nwrdata trim_code{code:02d}.txt {POINT}\n"
    return (netlist(header, cells, f"{T_TESTER:g}", high, trim.RESET_CODE,
                    "trim_27.sp  Trim search and code table, 27 C and 1.8 V")
            + f"""
.control
set num_threads=1
set wr_singlescale
{power_up(DECK_27, "trim_27")}
* search, one step a point
{search}
* code table
{table}.endc
.end
""")


def deck_corner(header: Path, cells: Path, code: int) -> str:
    return (netlist(header, cells, "", "{vdd}", code,
                    "trim_corner.sp  Found code at the corner's supply and temperature")
            + f"""
.control
set num_threads=1
set wr_singlescale
{power_up(DECK_CORNER, "trim_corner")}
op
wrdata trim_corner_op.txt {POINT}
.endc
.end
""")


# ------------------------------------------------------------------ search step

def step(folder: Path) -> None:
    """Record the point just taken and write the script of the next one (empty when done).

    The old script goes first, so that a failed step leaves the deck nothing to source."""
    (folder / STEP_SCRIPT).unlink(missing_ok=True)
    history = trim.read_points(folder / HISTORY) if (folder / HISTORY).is_file() else []
    pending = folder / PENDING
    if pending.is_file():
        code = int(pending.read_text())
        row = read_table(folder / SEARCH_OP, ncols=2)
        if row.shape[0] != 1:
            raise MeasureError(f"{SEARCH_OP} has {row.shape[0]} rows, want 1")
        history.append((code, -row[0, 1]))
        pending.unlink()
        (folder / SEARCH_OP).unlink()
    trim.write_points(folder / HISTORY, history)
    lines = ["*ng_script"]
    code = trim.next_code(history)
    if code is not None:
        lines += code_lines(code, f"{VDD_TESTER:g}") + ["op", f"wrdata {SEARCH_OP} i(vforce)"]
        pending.write_text(f"{code}\n")
    (folder / STEP_SCRIPT).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ points

def point(path: Path, vdd: float) -> dict[str, float]:
    """The twelve currents of one operating point (A, positive as each output drives its load).

    The supply must be vdd, isnk0 at 0.9 V, and every loaded pin within PIN_WINDOW of it."""
    table = read_table(path, ncols=POINT_COLS)
    if table.shape[0] != 1:
        raise MeasureError(f"{path.name} has {table.shape[0]} rows, want 1")
    row = table[0]
    if abs(row[2] - vdd) > 1e-6:
        raise MeasureError(f"{path.name}: supply at {row[2]:.4f} V, want {vdd:g} V")
    if abs(row[3] - V_PIN) > 1e-6:
        raise MeasureError(f"{path.name}: isnk0 at {row[3]:.4f} V, want {V_PIN} V")
    currents = {"isnk0": -row[1]}
    for k, name in enumerate(LOADED):
        volts, amps = row[4 + 2 * k], row[5 + 2 * k]
        if abs(volts - V_PIN) > PIN_WINDOW:
            raise MeasureError(f"{path.name}: {name} sits at {volts:.3f} V, outside {V_PIN} +- {PIN_WINDOW} V")
        currents[name] = amps
    for name, amps in currents.items():
        if not amps > 0.5 * trim.I_TARGET:
            raise MeasureError(f"{path.name}: {name} carries {amps * 1e6:.4g} uA: not the live state")
    return currents


def check_log(text: str, temp: float, name: str) -> None:
    notes = stepping_notes(text)
    if notes:
        raise MeasureError(f"{name}: {notes} gmin or source stepping notes")
    temps = set(re.findall(r"analysis at TEMP = (\S+)", text))
    if temps != {f"{temp:.6f}"}:
        raise MeasureError(f"{name}: analyses at {sorted(temps)} C, want {temp:g} C only")


def check_search(history: list[trim.Point], table: np.ndarray) -> None:
    """Every search point must read the table's current at its code."""
    for code, amps in history:
        if abs(amps / table[code] - 1) * 100 > MATCH_PCT:
            raise MeasureError(f"search point at code {code} reads {amps * 1e6:.5g} uA, the table "
                               f"{table[code] * 1e6:.5g} uA")


# ------------------------------------------------------------------ run

def run(folder: Path, header: Path, cells: Path, vdd: float, temp: float) -> dict[str, float]:
    for path in (header, cells):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    for old in [HISTORY, PENDING, SEARCH_OP, STEP_SCRIPT, TABLE, "trim_corner_op.txt"]:
        (folder / old).unlink(missing_ok=True)
    for old in folder.glob("trim_code??.txt"):
        old.unlink()
    (folder / FREE).write_text("\n".join(free_nets(cells)) + "\n")

    (folder / DECK_27).write_text(deck_27(header, cells))
    check_log(run_ngspice(folder, DECK_27, "trim_27.log"), T_TESTER, "trim_27.log")
    history = trim.read_points(folder / HISTORY)
    code, amps = trim.found_code(history)
    table = np.array([point(folder / f"trim_code{c:02d}.txt", VDD_TESTER)["isnk0"]
                      for c in range(trim.N_CODES)])
    check_search(history, table)
    trim.write_table(folder / TABLE, table)

    (folder / DECK_CORNER).write_text(deck_corner(header, cells, code))
    check_log(run_ngspice(folder, DECK_CORNER, "trim_corner.log"), temp, "trim_corner.log")
    corner = point(folder / "trim_corner_op.txt", vdd)

    figs = {"code": float(code), "dev27_pct": trim.dev_pct(amps),
            "dev_corner_pct": trim.dev_pct(corner["isnk0"]),
            "worst_corner_pct": trim.worst_output(corner)[1]}
    figs.update(trim.step_figures(table))
    figs.update({"i_code0_ua": table[0] * 1e6, "i_code15_ua": table[-1] * 1e6,
                 "reset_dev27_pct": trim.dev_pct(table[trim.RESET_CODE])})
    return figs


def main(argv: list[str]) -> int:
    if argv[1:] == ["step"]:
        # deck step, in the run folder
        try:
            step(Path("."))
        except (OSError, ValueError) as exc:
            print(f"trim step: {exc}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: trim.py [step]", file=sys.stderr)
        return 2
    return command_main("trim", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"],
                        lambda env: run(Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                                        Path(env["SIGNOFF_NETLIST"]), float(env["SIGNOFF_VDD"]),
                                        float(env["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
