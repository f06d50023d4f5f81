* kb_startup: start-up of the self-biased reference.
* Ports: vdd vss pdn pdb nb pb vkn.
* Two injectors, each from its own rail, so neither needs headroom from the other side of the loop:
* MIN pulls pb toward vss (current out of the PMOS diode MP2) and MIP pushes current from vdd into nb
* (the NMOS diode MN1). Together they lift both sides of the loop off zero, so the cascode gates vkn and
* vkp, which follow the legs, come up with them and the loop cannot hold at zero through them (DR-7).
* (An injector from pb to nb needs pb above nb; at ss_cold, 1.62 V, the PMOS diode wants pb near 0.4 V
* while nb sits at 0.6 to 0.7 V, so such an injector starves and the loop stalls at about 0.2 uA.)
* Sense: MS, one finger of MK on vkn, copies the current of the PMOS leg into vkn (pb and vkp both up to
* it) and sinks it against the weak pull-up MPU. That current flows only once pb is down and nb is up
* (vkp follows nb), so it is the one that biases MN2's cascode; neither injector forces it alone. (A sense
* on nb, which MIP pushes, turns both injectors off on MIP's current alone while pb is still high and
* vkn at zero: the wake then takes the PMOS side's own slow rise.) While the legs are off, MPU holds st
* at vdd and both injectors are on (stb low). Once the vkn leg carries more than MPU's current, st falls
* to vss, stb rises to vdd, and both injectors sit at VGS = 0 with their gates at their own source
* rail: off (startup_off).
* In PD (pdn high) MPU's lowest device is off (its two upper ones hold pu1 and pu2 at vdd), MSW holds st
* at vss and INV holds stb at vdd: both injectors off, no node floating (pd bench). pdb is not used here.
.subckt kb_startup vdd vss pdn pdb nb pb vkn
* MS: sense, one finger of MK (nfet W 1 L 1) on vkn: copies the vkn leg 1:1, so st falls once that leg
* carries more than MPU's current, well under the leg's 3.5 .. 7.5 uA once settled; then st sits a few mV
* above vss (MS in triode, carrying MPU's current only)
XMS st vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPU: weak pull-up, three pfet_01v8 W/L 1/20 in series (one alone draws 1.1 uA at tt, 1.6 uA at
* ff_hot, all of it quiescent through MS): 0.19 uA (ss_cold), 0.35 uA (tt), 0.53 uA (ff_hot), by .op
* of the schematic. The two upper ones have their gates on vss (always on, so their midpoints sit at
* vdd in PD and do not float); the lowest has its gate on pdn (off in PD)
XMPU1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU3 st pdn pu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSW: holds st at vss in PD
XMSW st pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INV: st -> stb, the gate of MIP; L 1 keeps its crowbar current small while st passes mid-rail
XINVP stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN stb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIN: pb pull-down, nfet W/L 1/8: 7 uA (ss_hot) .. 26 uA (ff_cold) at VGS = VDD with pb at its
* working level (>= 2.5 uA, DR-7; W/L 1/2 gave 30 .. 100 uA and a 4x overshoot of the outputs on
* waking); VGS = 0 once settled
XMIN pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MIP: nb push-up, pfet W/L 1/2: 6 uA (ss_cold) .. 18 uA (ff_cold) at VSG = VDD with nb at its
* working level (>= 2.5 uA); VSG = 0 once settled
XMIP nb stb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
Cw_st st vss 5f
Cw_stb stb vss 5f
Cw_pu1 pu1 vss 5f
Cw_pu2 pu2 vss 5f
.ends kb_startup
