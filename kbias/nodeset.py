# ============================================================================
# nodeset.py  A run's deck seeded with every node's voltage
# ============================================================================
"""Turn wrnodev's node voltages into a deck whose operating point starts at them.

Called from a deck's .control block, in its run folder:

    shell python3 $ROOT/kbias/nodeset.py NODES DECK OUT [FREE]

writes OUT, the netlist of DECK (run.sp) without its .control block, with a .nodeset line for
every '.ic v(NODE) = VALUE' line of NODES. The deck then sources OUT and runs its analyses there.
FREE, a file of node names one a line, lists nodes left without a .nodeset; each must be in NODES.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kbias.measure import MeasureError, _number  # noqa: E402

_IC_RE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.IGNORECASE)


def nodesets(text: str, free=()) -> list[str]:
    """.nodeset lines from the .ic lines that wrnodev writes; any other card is an error.

    Nodes in free get none, and a free node missing from the text is an error."""
    free = {node.lower() for node in free}
    seen = set()
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        m = _IC_RE.match(line)
        if not m:
            raise MeasureError(f"node file line {n}: not '.ic v(NODE) = VALUE': {line!r}")
        value = _number(m.group(2), f"node file line {n}: not a voltage")
        if m.group(1).lower() in free:
            seen.add(m.group(1).lower())
            continue
        out.append(f".nodeset v({m.group(1)}) = {value:.9g}")
    if free - seen:
        raise MeasureError(f"node file has no node {', '.join(sorted(free - seen))}")
    if not out:
        raise MeasureError("node file holds no node voltage")
    return out


def seeded_deck(deck: str, nodes: str, free=()) -> str:
    """The deck's netlist without its .control block, with a .nodeset on every node but the free ones."""
    return netlist_with(deck, nodesets(nodes, free))


def netlist_with(deck: str, extra: list[str]) -> str:
    """The deck's netlist without its .control block, with the extra cards before its .end."""
    lines = deck.splitlines()
    low = [ln.strip().lower() for ln in lines]
    if low.count(".control") != 1 or low.count(".endc") != 1:
        raise MeasureError("deck must hold exactly one .control block")
    start, stop = low.index(".control"), low.index(".endc")
    if stop < start:
        raise MeasureError(".endc before .control in the deck")
    if ".end" not in low[stop + 1:]:
        raise MeasureError("deck has no .end after its .control block")
    end = stop + 1 + low[stop + 1:].index(".end")
    netlist = lines[:start] + lines[stop + 1:end]
    return "\n".join(netlist + list(extra) + [".end"]) + "\n"


def write_seeded(nodes: Path, deck: Path, out: Path, free: Path | None = None) -> None:
    for f in (nodes, deck) + ((free,) if free is not None else ()):
        if not f.is_file():
            raise MeasureError(f"{f}: no such file")
    names = free.read_text().split() if free is not None else ()
    out.write_text(seeded_deck(deck.read_text(), nodes.read_text(), names))


def main(argv: list[str]) -> int:
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write_seeded(Path(argv[1]), Path(argv[2]), Path(argv[3]), Path(argv[4]) if len(argv) == 5 else None)
    except MeasureError as exc:
        print(f"nodeset: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
