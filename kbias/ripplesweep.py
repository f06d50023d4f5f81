# ============================================================================
# ripplesweep.py  Supply ripple transfer of the fitted model, 1 kHz to 100 MHz
# ============================================================================
"""The ripple transfer on the model fitted at each corner, from the model bench's run folders:

    python3 -m kbias.ripplesweep SPEC_DIR

SPEC_DIR is the model bench's spec folder (build/signoff/kunzite_bias.sim.model/spec). In each
corner's model/ folder the bench left its seeded netlist (model_point.sp), the rails that put the
pins at 0.9 V (model_trim.ngs) and the compiled model (.spiceinit); this runs the same operating
point with 50 points a decade and writes ripple_sweep.csv beside it: each bank's worst output
current ripple for 50 mV on the supply, in % of its DC current. The transistors' points of the
bench (10 a decade) are read beside it for the plot.
"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kbias import fit  # noqa: E402
from kbias.measure import MeasureError, read_table, run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
F_LO, F_HI = 1e3, 1e8
PINS = " ".join([f"v(isnk{k}) i(vms{k})" for k in range(fit.N_SINK)]
                + [f"v(isrc{k}) i(vmr{k})" for k in range(fit.N_SRC)])

CONTROL = f"""
.control
set num_threads=1
set wr_singlescale
source model_trim.ngs
op
wrdata ripple_sweep_op.txt v(vdd) i(vmdd) {PINS}
ac dec 50 1k 100meg
wrdata ripple_sweep_ac.txt {PINS}
.endc
"""


def sweep_deck(point: str) -> str:
    """The seeded netlist with the sweep's control block before its .end."""
    lines = point.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError("model_point.sp does not end with .end")
    if any(ln.strip().lower() == ".control" for ln in lines):
        raise MeasureError("model_point.sp already holds a .control block")
    return "\n".join(lines[:-1]) + CONTROL + ".end\n"


def transfer_pct(ac: np.ndarray, op: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency and each bank's worst |i_ac| / I_dc in % (sinks, sources)."""
    f, _, i = fit.ac_table(ac)
    _, _, _, idc = fit.op_currents(op)
    if np.any(idc < fit.I_MIN):
        raise MeasureError("an output does not conduct at the operating point")
    pct = np.abs(i) / idc[None, :] * 100.0
    return f, pct[:, :fit.N_SINK].max(axis=1), pct[:, fit.N_SINK:].max(axis=1)


def run_corner(folder: Path) -> Path:
    """Run the model's sweep in FOLDER/model and write FOLDER/ripple_sweep.csv."""
    model = folder / "model"
    for name in ("model_point.sp", "model_trim.ngs", ".spiceinit"):
        if not (model / name).is_file():
            raise MeasureError(f"{model / name}: no such file (run the model bench first)")
    (model / "ripple_sweep.sp").write_text(sweep_deck((model / "model_point.sp").read_text()))
    run_ngspice(model, "ripple_sweep.sp", "ripple_sweep.log")
    f, snk, src = transfer_pct(read_table(model / "ripple_sweep_ac.txt", ncols=1 + 4 * fit.N_OUT),
                               read_table(model / "ripple_sweep_op.txt", ncols=3 + 2 * fit.N_OUT))
    if not (np.isclose(f[0], F_LO) and np.isclose(f[-1], F_HI)):
        raise MeasureError(f"sweep runs {f[0]:g} .. {f[-1]:g} Hz, want {F_LO:g} .. {F_HI:g}")
    out = folder / "ripple_sweep.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "sink_pct", "source_pct"])
        writer.writerows([[f"{a:.6g}", f"{b:.6g}", f"{c:.6g}"] for a, b, c in zip(f, snk, src)])
    return out


def read_sweep(path: Path) -> np.ndarray:
    """Rows [f, sink %, source %] of a ripple_sweep.csv."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["freq_hz", "sink_pct", "source_pct"]:
        raise MeasureError(f"{path}: not a ripple sweep table")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: {exc}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled table")
    return data


def transistor_points(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The bench's own transistor AC run at that corner, as frequency and each bank's worst %."""
    tr = folder / "transistors"
    return transfer_pct(read_table(tr / "model_ac_supply.txt", ncols=1 + 4 * fit.N_OUT),
                        read_table(tr / "model_op.txt", ncols=3 + 2 * fit.N_OUT))


def figures(data: np.ndarray) -> dict[str, float]:
    """Peak of each bank and where it is, and the values at 10 kHz, 1 MHz, 10 MHz and 100 MHz."""
    f = data[:, 0]
    out = {}
    for col, bank in ((1, "snk"), (2, "src")):
        k = int(np.argmax(data[:, col]))
        out[f"{bank}_peak_pct"] = float(data[k, col])
        out[f"{bank}_peak_mhz"] = float(f[k]) / 1e6
        for label, fq in (("10k", 1e4), ("1m", 1e6), ("10m", 1e7), ("100m", 1e8)):
            out[f"{bank}_{label}_pct"] = float(np.interp(np.log10(fq), np.log10(f), data[:, col]))
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "model"
    rc = 0
    for corner in CORNERS:
        try:
            data = read_sweep(run_corner(spec / corner))
            text = ", ".join(f"{k} {v:.4g}" for k, v in figures(data).items())
            print(f"ripple sweep {corner}: {text}")
        except MeasureError as exc:
            print(f"ripple sweep {corner}: failed: {exc}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
