# ---------------------------------------------------------------------------------------------------
# pincap.py  Sink pins' wiring capacitance in extracted kb_core
# ---------------------------------------------------------------------------------------------------
# Reads build/extracted/kb_core.spice (signoff extract signoff/kb_core.toml kb_core) and prints each
# sink pin's total wiring capacitance; exits non-zero if any pin is over the 5 fF budget (R3-3).
import re
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "build" / "extracted" / "kb_core.spice"
BUDGET_FF = 5.0
PINS = [f"isnk{k}" for k in range(8)]

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def value(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a value: {text}")
    number, suffix = match.groups()
    return float(number) * UNITS.get(suffix[:1].lower(), 1.0)


if not NETLIST.exists():
    sys.exit(f"pincap.py: {NETLIST} is missing (signoff extract signoff/kb_core.toml kb_core)")

total = {pin: 0.0 for pin in PINS}
for line in NETLIST.read_text().splitlines():
    fields = line.split()
    if len(fields) < 4 or not fields[0].upper().startswith("C"):
        continue
    for pin in PINS:
        if pin in fields[1:3]:
            total[pin] += value(fields[3])

worst = max(total.values()) * 1e15
for pin in PINS:
    print(f"{pin}_ff = {total[pin] * 1e15:.2f}")
print(f"worst_ff = {worst:.2f} (budget {BUDGET_FF:g} fF)")
sys.exit(0 if worst <= BUDGET_FF else 1)
