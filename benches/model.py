# ============================================================================
# model.py  Model bench: fit per corner, then model against transistors
# ============================================================================
"""Command bench of the Verilog-A model (signoff runs it once a corner, in $SIGNOFF_DIR).

The fixture (benches/model.spice, model_pd.spice) runs on the macro as transistors (the whole macro
extracted, from $SIGNOFF_NETLIST), kbias.fit fits the model's parameters to its tables, openvaf
compiles model/kunzite_bias.va, and the same fixture runs on the model with those parameters.

err_pct       worst output current error at 0.9 V: DC at 1.62, 1.80 and 1.98 V, and the supply
              ripple's current from 1 kHz to 100 MHz (complex difference), in % of the DC current
err_dc_pct, err_ac_pct   the two parts
err_knee_pct  worst error at the compliance edge (0.4 V sinks, VDD - 0.4 V sources), outside err_pct
snk_*, src_*  the fitted parameters (i0 in uA, cpin in fF, tau in ns, ileak in nA); iq_ua, ipd_na

`model.py trim` is the fixture's own step: it writes model_hold.ngs and model_trim.ngs, which put
every pin at 0.9 V at the corner's supply.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import ripple  # noqa: E402
from kbias import fit  # noqa: E402
from kbias.measure import MeasureError, interp_at, read_table, run_ngspice  # noqa: E402
from kbias.probe import netlist_files  # noqa: E402

VA = ROOT / "model" / "kunzite_bias.va"
WRAPPER = ROOT / "model" / "kunzite_bias_model.spice"
PINS = "vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 " + " ".join(f"{pin}_en" for pin in "isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3".split())
V_KNEE = 0.4


# ------------------------------------------------------------------ fixture step

def rail_at(rail: np.ndarray, pin: np.ndarray, v_pin: float = fit.VREF, window: float = 0.2) -> float:
    """The rail value that puts the pin at v_pin, read where the pin is within window of it (the
    ramp's ends, where a pin stops at a rail, are left out)."""
    near = np.abs(pin - v_pin) <= window
    return interp_at(pin[near], rail[near], v_pin)


def trim(run: Path, vdd: float) -> None:
    """Rails that put every pin at 0.9 V, from the ramp at the corner's supply."""
    ramp = read_table(run / "model_ramp.txt", ncols=fit.RAMP_COLS)
    blocks = [b for v, b in fit.split_supplies(ramp) if abs(v - vdd) <= fit.VDD_TOL]
    if len(blocks) != 1:
        raise MeasureError(f"no ramp at the corner's supply {vdd} V")
    blk = blocks[0]
    pins = blk[:, fit.PIN0::2]
    snk_rails = [rail_at(blk[:, 3], pins[:, k]) for k in range(fit.N_SINK)]
    src_rails = [rail_at(blk[:, 4], pins[:, k]) for k in range(fit.N_SINK, fit.N_OUT)]
    hold = ripple.hold_script(snk_rails, src_rails).rstrip("\n").split("\n")
    hold.insert(1, f"alter @vsup[pwl] = [ 0 0 1e-05 {vdd:.9g} ]")
    (run / "model_hold.ngs").write_text("\n".join(hold) + "\n")
    (run / "model_trim.ngs").write_text(ripple.trim_script(snk_rails, src_rails))


# ------------------------------------------------------------------ runs

def fixture(folder: Path, dut: str, spiceinit: str | None = None) -> dict[str, np.ndarray]:
    """Write dut.spice and the two fixture decks into folder, run them, read their tables."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(dut)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    for src, name in ((ROOT / "benches" / "model.spice", "model.sp"),
                      (ROOT / "benches" / "model_pd.spice", "model_pd.sp")):
        (folder / name).write_text(src.read_text().replace("$ROOT", str(ROOT)))
        run_ngspice(folder, name, Path(name).stem + ".log")
    return fit.read_fixture(folder)


def stepping_notes(folder: Path) -> int:
    text = "".join(p.read_text(errors="replace") for p in sorted(folder.glob("*.log")))
    return len(re.findall(r"gmin stepping|source stepping", text, re.IGNORECASE))


def compile_model(run: Path) -> Path:
    osdi = run / "kunzite_bias.osdi"
    res = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    (run / "openvaf.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf exited {res.returncode} on {VA.name} (see openvaf.log)")
    return osdi


# ------------------------------------------------------------------ figures

def figures(t: dict[str, np.ndarray], m: dict[str, np.ndarray], params: dict) -> dict[str, float]:
    _, _, _, i_dc = fit.op_currents(t["op"])
    dc = fit.dc_error_pct(t["ramp"], m["ramp"])
    ac = fit.ac_error_pct(t["ac_supply"], m["ac_supply"], i_dc)
    knee_snk = fit.dc_error_pct(t["ramp"], m["ramp"], V_KNEE)[:, :fit.N_SINK]
    blocks_t, blocks_m = fit.split_supplies(t["ramp"]), fit.split_supplies(m["ramp"])
    knee_src = []
    for (vdd, bt), (_, bm) in zip(blocks_t, blocks_m):
        for k in range(fit.N_SINK, fit.N_OUT):
            it, im = fit.current_at(bt, k, vdd - V_KNEE), fit.current_at(bm, k, vdd - V_KNEE)
            knee_src.append(abs(im - it) / it * 100.0)
    out = {
        "err_pct": float(max(dc.max(), ac.max())),
        "err_dc_pct": float(dc.max()),
        "err_ac_pct": float(ac.max()),
        "err_knee_pct": float(max(knee_snk.max(), max(knee_src))),
    }
    for prefix, kind in (("snk", "sink"), ("src", "source")):
        p = params[kind]
        out[f"{prefix}_i0_ua"] = p["i0"] * 1e6
        out[f"{prefix}_kline_pct"] = p["kline"] * 100
        out[f"{prefix}_kline2_pct"] = p["kline2"] * 100
        out[f"{prefix}_gout_pct"] = p["gout"] * 100
        out[f"{prefix}_vknee_mv"] = p["vknee"] * 1e3
        out[f"{prefix}_nknee"] = p["nknee"]
        out[f"{prefix}_cpin_ff"] = p["cpin"] * 1e15
        for k in (1, 2, 3):
            out[f"{prefix}_a{k}_pct"] = p[f"a{k}"] * 100
            out[f"{prefix}_tau{k}_ns"] = p[f"tau{k}"] * 1e9
        out[f"{prefix}_ileak_na"] = p["ileak"] * 1e9
    out["iq_ua"] = params["supply"]["iq"] * 1e6
    out["kq_pct"] = params["supply"]["kq"] * 100
    out["ipd_na"] = params["supply"]["ipd"] * 1e9
    return out


def bench() -> int:
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # transistors
    dut_t = f".include {header}\n" + "".join(f".include {f}\n" for f in netlist_files(ROOT, Path(netlist)))
    t = fixture(run / "transistors", dut_t)
    params = fit.fit_corner(t["ramp"], t["op"], t["ac_supply"], t["ac_pin"], t["pd"])
    (run / "fit.json").write_text(json.dumps(params, indent=1) + "\n")
    cards = fit.model_cards(params, f"the model bench at corner {corner} ({run})")
    (run / "params.spice").write_text(cards)

    # model
    osdi = compile_model(run)
    dut_m = (f".include {header}\n.include {run / 'params.spice'}\n.include {WRAPPER}\n"
             f".subckt kunzite_bias {PINS}\nxm {PINS} kunzite_bias_model\n.ends kunzite_bias\n")
    m = fixture(run / "model", dut_m, spiceinit=f"osdi {osdi}\n")

    out = figures(t, m, params)
    out["stepping_notes"] = float(stepping_notes(run / "transistors"))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str]) -> int:
    try:
        if argv[1:] == ["trim"]:
            trim(Path("."), float(os.environ["SIGNOFF_VDD"]))
            return 0
        if len(argv) > 1:
            print("usage: model.py [trim]", file=sys.stderr)
            return 2
        return bench()
    except (MeasureError, KeyError, ValueError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
