* ============================================================================
* kb_startup.spice  start-up of the self-biased reference, bank release
* ============================================================================

.subckt kb_startup vdd vss pdn nb pb vkn vkp nbs pbs
* ---------------------------------------------------------------- start-up
* MS: sense, one MK finger copying the vkn leg
XMS st vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPU: weak pull-up, 0.25 .. 0.75 uA
XMPU1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPU3: off in PD; minimum gate area, so its turn-on moves st by millivolts
XMPU3 st pdn pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSW: st to vss in PD
XMSW st pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV: st to stb; L 1 for a small crowbar current
XINVP stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN stb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIN: pb pull-down, 7 .. 22 uA
XMIN pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIK: vkp pull-down, 8 .. 24 uA, so the PMOS cascodes conduct and vkn rises with pb
XMIK vkp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIP: nb push-up, 1.5 .. 4.3 uA; L 8 keeps nb from running ahead of vkn
XMIP nb stb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---------------------------------------------------------------- bank release
* nbs and pbs stay at their PD levels until tm, reset while st is high or in PD, has charged
* from a copy of the reference current. A dead reference keeps st high, so it is never released.
* MT: copy of MP1 at 1/15, 0.24 .. 0.5 uA
XMT tm pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CT: 0.4 pF, release 0.23 .. 0.6 us after st falls
XCT tm vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* MR: tm resets
XMR1 tm st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 tm pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REL1: tm to hold; L 1 for a small crowbar current on the slow edge
XREL1P hold tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREL1N hold tm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REL2: hold to rel
XREL2P rel hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREL2N rel hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MHN: nbs to vss while held, within 30 mV against MPL1's start-up surge
XMHN nbs hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MHP: pbs to vdd while held, within 0.1 V against MNL1's start-up surge
XMHP pbs rel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kb_startup
