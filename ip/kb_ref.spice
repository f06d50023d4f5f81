* ============================================================================
* kb_ref.spice  constant-gm reference with its four bias legs
* ============================================================================

* NMOS cascode, used in pairs (W/L 72): a low VGS keeps MN1 and MN2 57 mV above VDSAT
.subckt kb_ref_ncas d g s vss
XF1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF3 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF4 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF5 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF6 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF7 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF8 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF9 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kb_ref_ncas

* PMOS cascode, MKP's type and L: W 56 keeps MP1 79 mV above VSDSAT; wider couples ripple
.subckt kb_ref_pcas d g s vdd
XF1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF3 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF4 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF5 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF6 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF7 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kb_ref_pcas

* Trim switch, ten nfet fingers W 5 L 0.15: Ron 23 ohm at ss_hot, under a tenth of a unit (320 ohm)
.subckt kb_ref_sw a g b vss
XF1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF2 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF3 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF4 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF5 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF6 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF7 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF8 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF9 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF10 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends kb_ref_sw

.subckt kb_ref vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3
* ---------------------------------------------------------------- NMOS side
* unit nfet W/L 12/6 as two 6/6 halves: 72 um2 for <= 0.9 % a pair, Vov about 0.15 V
* MN1: reference branch, one-VGS input under MNC1; two halves at row B's centre
XMN1A n1d nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1B n1d nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNC1A nb vkn n1d vss kb_ref_ncas
XMNC1B nb vkn n1d vss kb_ref_ncas
* MN2: K = 4 units on RS as eight halves, MN1's geometry so that its Vt bin is MN1's
XMN2A n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2B n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2C n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2D n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2E n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2F n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2G n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2H n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNC2A pb vkn n2d vss kb_ref_ncas
XMNC2B pb vkn n2d vss kb_ref_ncas
* RS = R0 + the trim segments; 5.07 uA at tt at the reset code 0110
* R0: four res_high_po W 0.69 L 4.79; with 15 units, codes 0..15 span the 27 C spread and 3 sigma
XRS1 n2s rs1 vss sky130_fd_pr__res_high_po w=0.69 l=4.79
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=4.79
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=4.79
XRS4 rs3 rt3 vss sky130_fd_pr__res_high_po w=0.69 l=4.79
* trim segments of 8, 4, 2, 1 units; unit res_high_po W 2.85 L 1.95 (365 ohm): <= 4.94 % a step
* segment 3: 8 units, shunted by XSW3 while trim3 is low
XRT3A rt3 rt3_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3B rt3_1 rt3_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3C rt3_2 rt3_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3D rt3_3 rt3_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3E rt3_4 rt3_5 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3F rt3_5 rt3_6 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3G rt3_6 rt3_7 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT3H rt3_7 rt2 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XSW3 rt3 sw3 rt2 vss kb_ref_sw
* segment 2: 4 units, shunted by XSW2 while trim2 is low
XRT2A rt2 rt2_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT2B rt2_1 rt2_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT2C rt2_2 rt2_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT2D rt2_3 rt1 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XSW2 rt2 sw2 rt1 vss kb_ref_sw
* segment 1: 2 units, shunted by XSW1 while trim1 is low
XRT1A rt1 rt1_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XRT1B rt1_1 rt0 vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XSW1 rt1 sw1 rt0 vss kb_ref_sw
* segment 0: 1 unit, shunted by XSW0 while trim0 is low
XRT0A rt0 vss vss sky130_fd_pr__res_high_po w=2.85 l=1.95
XSW0 rt0 sw0 vss vss kb_ref_sw
* one inverter a bit, L 0.5: the pin's level to the switch gate, nA-free leakage in PD
XIP3 sw3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 sw3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 sw2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 sw2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 sw1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 sw1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 sw0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN0 sw0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MNL1: leg into pbs, at MN1's VDS under the same cascode; halves beside MN1's
XMNL1A l1n nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNL1B l1n nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNLC1A pbs vkn l1n vss kb_ref_ncas
XMNLC1B pbs vkn l1n vss kb_ref_ncas
* MNL2: leg into vkp, uncascoded to avoid a hold at zero; halves
XMNL2A vkp nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNL2B vkp nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---------------------------------------------------------------- PMOS side
* unit pfet W/L 60/4: 240 um2 for <= 0.9 % a pair, VSG 1.11 V at tt
* MP2: loop diode
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* MP1: reference branch, under its lvt cascode into nb
XMP1 p1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC1 nb vkp p1m vdd kb_ref_pcas
* PMOS legs into nbs and vkn, at MP1's VSD
XMPL1 l1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPLC1 nbs vkp l1m vdd kb_ref_pcas
XMPL2 l2m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPLC2 vkn vkp l2m vdd kb_ref_pcas
* ---------------------------------------------------------------- power-down
* Midpoints go to vss, PMOS ones too: an lvt cascode with VDD across it leaks 75 nA a finger at ff_hot.
XPD1 n2d pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 p1m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 l1m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 l2m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 n1d pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD6 l1n pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_ref
