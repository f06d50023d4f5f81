# ============================================================================
# flatmacro.py  The schematic macro written out as one flat netlist
# ============================================================================
from pathlib import Path

from kbias import probe
from kbias.measure import flatten

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["kb_core", "kb_ref", "kb_vkn", "kb_sink", "kb_vkp", "kb_src", "kb_startup", "kb_pd"]


def flat_macro(path: Path, swap: bool = False) -> Path:
    """ip/ written out as one flat kunzite_bias, with nets named as the extraction names them
    (xcore/xref/n1d becomes xcore_xref_n1d) and devices X0, X1, ...; swap lists every other
    transistor with its drain and source exchanged, as the extraction may."""
    ports = probe.TOP_LINE.split()[1:-1]
    ports[1] = "vss"
    files = [ROOT / "ip" / f"{c}.spice" for c in CELLS] + [ROOT / "ip" / "kunzite_bias.spice"]
    devices = flatten(files, "xflat " + " ".join(ports) + " kunzite_bias")

    def net(n):
        return n.removeprefix("xflat.").replace(".", "_")

    lines = [f".subckt kunzite_bias {' '.join(ports)}"]
    for k, dev in enumerate(devices):
        nets = [net(n) for n in (dev.d, dev.g, dev.s, dev.b) if n]
        if swap and k % 2 and "fet" in dev.model:
            nets[0], nets[2] = nets[2], nets[0]
        params = " ".join(f"{key}={val}" for key, val in dev.params.items())
        lines.append(f"X{k} {' '.join(nets)} {dev.model} {params}")
    lines.append(".ends kunzite_bias")
    path.write_text("\n".join(lines) + "\n")
    return path
