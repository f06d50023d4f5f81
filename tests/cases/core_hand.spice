* Test input for kbias.measure.flatten: a two-level bias core, hand-written.
* kb_ref makes nb and nbs; kb_sink mirrors nbs into two cascoded outputs.
* Only the connectivity matters here; the sizes are not a design.
.include models_not_read.spice

.subckt kb_ref vdd vss pd nb nbs
* MN1: NMOS diode that sets nb
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=4
XMPD nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ power-down pulls nb low
XMN2 nbs nbs mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 $ source on mid, not vss
XR1 mid vss vss sky130_fd_pr__res_high_po_0p35 l=20
XMP1 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XMP2 nbs pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XMP3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
XC1 pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rst pg 0 10meg
.ends kb_ref

.subckt kb_sink vss nb nbs out0 out1
* one mirror unit to out0
XMS0 c0 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMC0 out0 nb c0 vss sky130_fd_pr__nfet_01v8 w=2 l=1
* four parallel mirror units to out1
XMS1 c1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMS2 c1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMS3 c1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMS4 c1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMC1 out1 nb c1 vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends kb_sink

.subckt kb_core vdd vss pd out0 out1
xref vdd vss pd nb nbs kb_ref
xsnk vss nb nbs out0 out1 kb_sink
Cnb nb vss 1p
.ends kb_core
