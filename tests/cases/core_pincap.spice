* Extracted-style netlist with known pin capacitances (written for tests/test_measure.py)
.subckt kb_sink_other isnk0 vss
C1 isnk0 vss 9f
.ends
.subckt kb_core vss vkn isnk0 isnk1
X0 isnk0 vkn mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 isnk1 vkn mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 isnk0 isnk1 1e-15
Cw1 isnk0 vss 2.5f
Cw2 isnk1 vkn 0.5e-15
Cw3 vkn vss 7f
.ends
