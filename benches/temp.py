# ============================================================================
# temp.py  Temperature sweep of the output currents at one corner
# ============================================================================
"""Command bench of sweeps/sweeps.toml: runs benches/temp.spice at each temperature of
kbias.tempsweep.TEMPS, one ngspice run a point in its own folder under $SIGNOFF_DIR, writes
temp_sweep.csv there and prints the figures of kbias.tempsweep.figures.

`temp.py trim OP OUT [PREVIOUS]` is the deck's trim step, in the point's folder.

Every point is run, and a failed one is written to the table as failed; the bench then prints no
figure and exits 1.
"""
from __future__ import annotations

import fcntl
import os
import re
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kbias.measure import MeasureError, read_table, run_ngspice  # noqa: E402
from kbias.probe import group_sum, netlist_files, read_dump, write_probes  # noqa: E402
from kbias.tempsweep import (OUTPUTS, TEMPS, figures, point_currents, read_sweep,  # noqa: E402
                             read_trim, stepping_notes, trim_script, write_table)

DECK = ROOT / "benches" / "temp.spice"
TABLE = "temp_sweep.csv"
SLOTS = 2
_TOKEN = re.compile(r"\$(ROOT|SIGNOFF_HEADER|MACRO|TEMP)\b")


def folder_name(temp: float) -> str:
    return f"t{'m' if temp < 0 else ''}{abs(temp):g}"


def point_deck(template: str, temp: float, header: str, netlist: str) -> str:
    """The deck at one temperature; $MACRO becomes the simulated netlist's includes (the top level
    from ip/ only where the netlist lacks it)."""
    macro = "\n".join(f".include {f}" for f in netlist_files(ROOT, Path(netlist)))
    values = {"ROOT": str(ROOT), "SIGNOFF_HEADER": header, "MACRO": macro, "TEMP": f"{temp:g}"}
    return _TOKEN.sub(lambda m: values[m.group(1)], template)


@contextmanager
def sim_slot(folder: Path):
    """Holds one of SLOTS lock files in folder while an ngspice run is going.

    signoff starts the bench at every corner at once; the corners share SLOTS slots so that no more
    than two ngspice runs of a sweep go at a time on the shared machine.
    """
    while True:
        for k in range(SLOTS):
            handle = open(folder / f".slot{k}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(0.2)


def run_point(run: Path, temp: float, header: str, netlist: str) -> dict:
    """One temperature: deck, ngspice, and the point's row of the table."""
    where = run / folder_name(temp)
    where.mkdir(exist_ok=True)
    (where / "run.sp").write_text(point_deck(DECK.read_text(), temp, header, netlist))
    write_probes(ROOT, Path(netlist), ["ref"], ["id"], str(where / "temp_ref"))
    with sim_slot(run.parent):
        text = run_ngspice(where, "run.sp")
    temps = set(re.findall(r"analysis at TEMP = (\S+)", text))
    if temps != {f"{temp:.6f}"}:
        raise MeasureError(f"run.log shows analyses at {sorted(temps)} C, want {temp:g} C only")
    cols, values = read_dump(str(where / "temp_ref"))
    iref = float(group_sum(cols, values, "ref", "id")[0])
    op = read_table(where / "temp_op.txt", ncols=1 + 2 * len(OUTPUTS))
    amps, pin = point_currents(op, iref)
    row = {"temp_c": f"{temp:g}", "status": "pass", "iref_ua": f"{abs(iref) * 1e6:.6g}",
           "pin_mv": f"{pin * 1e3:.4g}", "stepping": stepping_notes(text), "note": ""}
    for name, amp in zip(OUTPUTS, amps):
        row[f"{name}_ua"] = f"{amp * 1e6:.6g}"
    return row


def sweep(run: Path) -> int:
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("temp: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    rows = []
    for temp in TEMPS:
        try:
            rows.append(run_point(run, temp, header, netlist))
        except MeasureError as exc:
            print(f"temp: point at {temp:g} C failed: {exc}", file=sys.stderr)
            rows.append({"temp_c": f"{temp:g}", "status": "fail", "note": str(exc)})
    write_table(run / TABLE, rows)
    failed = [r["temp_c"] for r in rows if r["status"] != "pass"]
    if failed:
        print(f"temp: {len(failed)} of {len(rows)} points failed ({', '.join(failed)} C)", file=sys.stderr)
        return 1
    try:
        figs = figures(read_sweep(run / TABLE))
    except MeasureError as exc:
        print(f"temp: no figure: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str]) -> int:
    if argv[1:2] == ["trim"] and len(argv) in (4, 5):
        try:
            op = read_table(argv[2], ncols=1 + 2 * len(OUTPUTS))
            previous = read_trim(Path(argv[4]).read_text()) if len(argv) == 5 else None
            Path(argv[3]).write_text(trim_script(op, previous))
        except (OSError, MeasureError) as exc:
            print(f"temp trim: {exc}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: temp.py [trim OP OUT [PREVIOUS]]", file=sys.stderr)
        return 2
    return sweep(Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
