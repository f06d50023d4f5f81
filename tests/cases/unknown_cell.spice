* kb_top instantiates a cell that no file defines.
.subckt kb_top vdd vss out
XMN1 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xlost vdd vss out kb_missing
.ends
