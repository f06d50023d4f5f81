* ============================================================================
* kb_startup.spice  start-up of the self-biased reference
* ============================================================================

.subckt kb_startup vdd vss pdn pdb nb pb vkn
* MS: sense, one MK finger copying the vkn leg
XMS st vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPU: weak pull-up, 0.19 .. 0.53 uA; the lowest device is off in PD
XMPU1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU3 st pdn pu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSW: st to vss in PD
XMSW st pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV: st to stb; L 1 for a small crowbar current
XINVP stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN stb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIN: pb pull-down, 7 .. 26 uA; W/L 1/2 overshot the outputs 4x
XMIN pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIP: nb push-up, 6 .. 18 uA
XMIP nb stb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
Cw_st st vss 5f
Cw_stb stb vss 5f
Cw_pu1 pu1 vss 5f
Cw_pu2 pu2 vss 5f
.ends kb_startup
