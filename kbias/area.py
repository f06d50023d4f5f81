# ============================================================================
# area.py  The macro's area estimate from kb_core's drawn density
# ============================================================================
"""python3 -m kbias.area CORE_AREA_UM2

The blocks that stay schematic (kb_vkp, kb_src, kb_startup, kb_pd) are estimated at kb_core's own
drawn density: their gate and resistor area (W x L, summed from ip/) over kb_core's, times kb_core's
drawn area (signoff's kb_core.area_um2). The cap_mim_m3_1 decoupling capacitors are added at their
plate area plus a 2 um margin each side, as if none sat over the devices.
"""
from __future__ import annotations

import sys
from pathlib import Path

from kbias.measure import MeasureError, _mult, _spice_value, flatten

ROOT = Path(__file__).resolve().parent.parent
CORE_BLOCKS = ["kb_ref", "kb_vkn", "kb_sink", "kb_core"]
OTHER_BLOCKS = ["kb_vkp", "kb_src", "kb_startup", "kb_pd"]
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MARGIN = 2.0     # um each side


def _wl(dev) -> float:
    try:
        return _spice_value(dev.params["w"], f"{dev.path} w") * _spice_value(dev.params["l"], f"{dev.path} l")
    except KeyError as exc:
        raise MeasureError(f"{dev.path}: no {exc.args[0]} parameter") from exc


def device_area(devices) -> float:
    """Summed W x L (um2) of every device but the MIM capacitors, times its multiplicity."""
    devices = [d for d in devices if d.model != MIM]
    if not devices:
        raise MeasureError("no devices")
    return sum(_wl(d) * _mult(d) for d in devices)


def mim_area(devices) -> float:
    """Summed plate area of the MIM capacitors with MIM_MARGIN each side (um2)."""
    return sum((_spice_value(d.params["w"], d.path) + 2 * MIM_MARGIN)
               * (_spice_value(d.params["l"], d.path) + 2 * MIM_MARGIN) * _mult(d)
               for d in devices if d.model == MIM)


def estimate(core_area: float, core_devices, other_devices) -> dict[str, float]:
    """kb_core's drawn area, the other blocks' estimate and the macro's total (um2)."""
    if not core_area > 0:
        raise MeasureError(f"kb_core's area must be positive, got {core_area}")
    density = core_area / device_area(core_devices)
    other = device_area(other_devices) * density
    mim = mim_area(other_devices)
    return {"core_um2": core_area, "density": density, "other_um2": other, "mim_um2": mim,
            "macro_um2": core_area + other + mim}


def block_devices(names: list[str], top: str) -> list:
    files = [ROOT / "ip" / f"{n}.spice" for n in names]
    return flatten(files, top)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        core_area = _spice_value(argv[1], "CORE_AREA_UM2")
        core = block_devices(CORE_BLOCKS, "xcore vdd vss pdn pdb nb pb nbs vkn pbs vkp "
                             + " ".join(f"isnk{k}" for k in range(8)) + " trim0 trim1 trim2 trim3 "
                             + " ".join(f"isnk{k}_en" for k in range(8)) + " kb_core")
        files = [ROOT / "ip" / f"{n}.spice" for n in OTHER_BLOCKS]
        other = (flatten(files, "xvkp vdd vkp kb_vkp")
                 + flatten(files, "xsrc vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3 "
                           "isrc0_en isrc1_en isrc2_en isrc3_en nbs kb_src")
                 + flatten(files, "xstart vdd vss pdn nb pb vkn vkp nbs pbs kb_startup")
                 + flatten(files, "xpd vdd vss pd pdn pdb nb pb nbs vkn pbs vkp kb_pd"))
        e = estimate(core_area, core, other)
    except MeasureError as exc:
        print(f"kbias.area: {exc}", file=sys.stderr)
        return 1
    print(f"core_um2 = {e['core_um2']:.0f}")
    print(f"density = {e['density']:.3f}")
    print(f"other_um2 = {e['other_um2']:.0f}")
    print(f"mim_um2 = {e['mim_um2']:.0f}")
    print(f"macro_um2 = {e['macro_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
