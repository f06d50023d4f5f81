# ============================================================================
# plots.py  Plots of the long sweeps and the trim bench, for docs/plots
# ============================================================================
"""Plots of `make sweeps`, one function a plot, each reading its run folder under build/:

    python3 -m kbias.plots PLOT RUN_DIR [OUT_DIR]

PLOT is temperature (RUN_DIR: the temp bench's spec folder, build/signoff/sweeps.sim.temp/spec),
ripple (the model bench's, build/signoff/kunzite_bias.sim.model/spec) or trim (the trim bench's,
build/signoff/kunzite_bias.sim.trim/spec); OUT_DIR defaults to docs/plots. A plot whose tables are
missing or garbled fails the command.
"""
from __future__ import annotations

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kbias.measure import MeasureError  # noqa: E402
from kbias import ripplesweep, trim  # noqa: E402
from kbias.tempsweep import SINKS, SOURCES, read_sweep  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
SIZE_IN, DPI = (6.4, 4.2), 100


def save_small(fig, out: Path) -> None:
    """The figure as a PNG of 64 colours, to keep the committed file small."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def temp_tables(run: Path) -> dict[str, list[dict]]:
    """Each process corner's rows of the temp bench (RUN/temp/CORNER/temp_sweep.csv)."""
    return {c: read_sweep(run / "temp" / c / "temp_sweep.csv") for c in CORNERS}


def _bank(rows: list[dict], names: list[str]) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Temperatures, mean, least and largest current of a bank over the passed points."""
    done = [r for r in rows if r["status"] == "pass"]
    temps = np.array([r["temp_c"] for r in done])
    amps = np.array([[r[f"{n}_ua"] for n in names] for r in done]).reshape(len(done), len(names))
    return temps, amps.mean(axis=1), amps.min(axis=1), amps.max(axis=1)


def current_vs_temperature(run: Path, out_dir: Path) -> Path:
    """docs/plots/current_vs_temperature.png: each corner's sink and source bank against temperature."""
    tables = temp_tables(run)
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for corner, rows in tables.items():
        failed = sum(r["status"] != "pass" for r in rows)
        note = f", {failed} failed points not shown" if failed else ""
        for names, style, bank in ((SINKS, "-", "sinks"), (SOURCES, "--", "sources")):
            temps, mean, low, high = _bank(rows, names)
            ax.plot(temps, mean, style, color=COLORS[corner], marker=".", lw=1.2,
                    label=f"{corner} {bank}{note}")
            ax.fill_between(temps, low, high, color=COLORS[corner], alpha=0.2, lw=0)
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("Output current at 0.9 V (uA)")
    ax.set_title("Output current against temperature, VDD 1.8 V, res and cap typical", fontsize=10)
    ax.text(0.99, 0.02, "kb_core extracted (C), other blocks schematic.\n"
            "Lines: mean of the bank; bands: least to largest output.",
            transform=ax.transAxes, ha="right", va="bottom", fontsize=7, color="0.3")
    ax.grid(True, lw=0.4, alpha=0.5)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    out = out_dir / "current_vs_temperature.png"
    save_small(fig, out)
    return out


def ripple_transfer(run: Path, out_dir: Path) -> Path:
    """docs/plots/ripple_transfer.png: each corner's worst output ripple on the model, transistor points."""
    colors = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:purple",
              "ff_cold": "tab:orange"}
    fig, axes = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    for corner in ripplesweep.CORNERS:
        folder = run / "model" / corner
        data = ripplesweep.read_sweep(folder / "ripple_sweep.csv")
        f_t, snk_t, src_t = ripplesweep.transistor_points(folder)
        for ax, col, pts in ((axes[0], 1, snk_t), (axes[1], 2, src_t)):
            ax.loglog(data[:, 0], data[:, col], color=colors[corner], lw=1.2, label=corner)
            ax.loglog(f_t[::2], pts[::2], "o", color=colors[corner], ms=2.5, mfc="none", mew=0.7)
    for ax, title in ((axes[0], "sinks"), (axes[1], "sources")):
        ax.set_title(f"Worst of the {title}", fontsize=9)
        ax.set_xlabel("Supply ripple frequency (Hz)")
        ax.grid(True, which="both", lw=0.3, alpha=0.5)
    axes[0].set_ylabel("Output current ripple, % of DC, for 50 mV")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle("Supply ripple to output current, pins at 0.9 V on their loads", fontsize=10)
    fig.text(0.99, 0.01, "Lines: the model fitted at each corner. Circles: transistors, kb_core extracted (C).",
             ha="right", va="bottom", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = out_dir / "ripple_transfer.png"
    save_small(fig, out)
    return out


TRIM_CORNERS = {"tt": ("tt", "res typical"), "ss_cold": ("ss", "res high"), "ff_hot": ("ff", "res low"),
                "ss_hot": ("ss", "res low"), "ff_cold": ("ff", "res high")}
TRIM_COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:purple",
               "ff_cold": "tab:orange"}
TRIM_BAND = 0.025
ROOT = Path(__file__).resolve().parent.parent


def core_view(cells: Path) -> str:
    """How a run simulated kb_core: its schematic when the run's cells hold ip/kb_ref.spice's cards
    verbatim, else its extracted layout."""
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    return core_view_text(cells.read_text())


def core_view_text(text: str) -> str:
    lines = set(text.splitlines())
    cards = [ln for ln in (ROOT / "ip" / "kb_ref.spice").read_text().splitlines()
             if ln.strip() and not ln.startswith("*")]
    if all(card in lines for card in cards):
        return "Schematic of every block"
    return "kb_core extracted (C), other blocks schematic"


def trim_codes(run: Path, out_dir: Path) -> Path:
    """docs/plots/trim_codes.png: isnk0 against the trim code at 27 C and 1.8 V, at each locked
    corner's process and resistor models, from each corner's trim_codes.txt."""
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    codes = np.arange(trim.N_CODES)
    views = set()
    for corner, (process, res) in TRIM_CORNERS.items():
        folder = run / "trim" / corner
        table = trim.read_table(folder / "trim_codes.txt")
        views.add(core_view(folder / "cells.spice"))
        found, amps, _ = trim.search(lambda c: table[c])
        ax.plot(codes, table * 1e6, color=TRIM_COLORS[corner], marker=".", lw=1.2,
                label=f"{process}, {res} ({corner}): code {found}")
        ax.plot([found], [amps * 1e6], "o", color=TRIM_COLORS[corner], ms=7, mfc="none", mew=1.2)
    if len(views) != 1:
        raise MeasureError(f"the corners were run on different netlists: {sorted(views)}")
    target = trim.I_TARGET * 1e6
    ax.axhline(target, color="0.2", lw=0.8)
    ax.axhspan(target * (1 - TRIM_BAND), target * (1 + TRIM_BAND), color="0.5", alpha=0.15, lw=0,
               label="5 uA +- 2.5 %")
    ax.set_xticks(codes)
    ax.set_xlabel("Trim code (trim3..trim0)")
    ax.set_ylabel("isnk0 at 0.9 V (uA)")
    ax.set_title("Output current against trim code, 27 C, VDD 1.8 V", fontsize=10)
    ax.text(0.01, 0.02, f"{views.pop()}. Circles: the code that the search finds.",
            transform=ax.transAxes, ha="left", va="bottom", fontsize=7, color="0.3")
    ax.grid(True, lw=0.4, alpha=0.5)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    out = out_dir / "trim_codes.png"
    save_small(fig, out)
    return out


PLOTS = {"temperature": current_vs_temperature, "ripple": ripple_transfer, "trim": trim_codes}


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4) or argv[1] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[2])
    out_dir = Path(argv[3]) if len(argv) == 4 else Path("docs/plots")
    out_dir.mkdir(parents=True, exist_ok=True)
    plot = PLOTS[argv[1]]
    try:
        print(f"plots: wrote {plot(run, out_dir)}")
    except MeasureError as exc:
        print(f"plots: {plot.__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
