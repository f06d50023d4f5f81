* Extracted-style kb_core with known sink pin capacitances (written for tests/test_ripple.py)
.subckt kb_core vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
Cw0 isnk0 isnk1 1f
Cw1 isnk0 vss 3f
Cw2 isnk5 vkn 4.5e-15
Cw3 vkn vss 20f
.ends
