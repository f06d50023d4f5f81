* Extracted-style netlist with a garbled capacitor value (written for tests/test_measure.py)
.subckt kb_core vss isnk0
Cw0 isnk0 vss two
.ends
