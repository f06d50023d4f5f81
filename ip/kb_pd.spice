* ============================================================================
* kb_pd.spice  power-down buffer, pull switches and decoupling
* ============================================================================

.subckt kb_pd vdd vss pd pdn pdb nb pb nbs vkn pbs vkp
* PD buffer: pd to pdb to pdn; L 0.5 for low leakage
XI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P pdn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N pdn pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS gate nets to vss; W/L 1 pulls 2 pF in under 1 us
XSN1 nb pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 vkn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS gate nets to vdd
XSP1 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 vkp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbs and pbs: held by kb_startup's release
* decaps, bottom plate on the net's own rail
* 1.94 pF (31 x 31) where the net's own capacitance must swamp the far rail's junctions and wiring
XC1 nb vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC2 nbs vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC3 vkn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* pb keeps 0.29 pF: more moves the sinks' 10 MHz ripple up, not down
XC4 pb vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC5 pbs vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC6 vkp vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends kb_pd
