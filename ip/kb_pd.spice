* kb_pd: power-down buffer, pull switches and gate-node decoupling.
* Ports: vdd vss pd pdn pdb nb pb nbs vkn pbs vkp.
* pd (active high) -> INV1 -> pdb (PD inverted, drives the PMOS pull-ups) -> INV2 -> pdn (PD buffered,
* drives the NMOS pull-downs). With PD high every bias net is pulled to the rail that turns its devices
* off: NMOS gate nets (nb, nbs, vkn) to vss, PMOS gate nets (pb, pbs, vkp) to vdd; no diode is pulled
* toward its on rail. Decaps are cap_mim_m3_1, bottom plate on the rail the net is referred to (DR-6):
* the NMOS gate nets to vss, the PMOS gate nets to vdd, so supply ripple reaches both sides of each VGS.
.subckt kb_pd vdd vss pd pdn pdb nb pb nbs vkn pbs vkp
* INV1, INV2: L 0.5 for low leakage; the pd pin sees about 10 fF of gate
XI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P pdn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N pdn pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-downs on the NMOS gate nets: W/L 1/1, pull 2 pF in well under 1 us; off (VGS 0) in operation
XSN1 nb pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 nbs pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 vkn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-ups on the PMOS gate nets
XSP1 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 pbs pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 vkp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decaps, 12 x 12 um each (about 0.29 pF at 2 fF/um2), six in all about 1.7 pF (<= 2 pF, DR-7)
XC1 nb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2 nbs vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3 vkn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC4 pb vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC5 pbs vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC6 vkp vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends kb_pd
