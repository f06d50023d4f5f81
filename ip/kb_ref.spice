* kb_ref: self-biased constant-gm (beta-multiplier) reference, with the four legs that feed the banks.
* Ports: vdd vss pdn pdb nb pb nbs vkn pbs vkp.
* Loop: MN1 (diode, 1 unit) and MN2 (K = 4 units, RS in its source) under the PMOS mirror MP1:MP2 = 1:1
* (MP2 the diode). Strong inversion: I = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 RS^2), RS = Vov1 / (2 I).
* The reference branch is MN1/MP1: every leg copies it, so each output is two mirror pairs from it (DR-4).
* MP1 and MN2, whose VDS would follow VDD, are cascoded (DR-5); each leg sits at the VDS of the device
* it copies: the PMOS legs are cascoded from vkp exactly as MP1 is; the NMOS leg into pbs is uncascoded,
* as MN1 is a diode (its VDS follows VDD - VSG(MA_p), about 1% of line; DR-5, design notes).
* Start-up is kb_startup's (it pulls pb down and nb up together); PD pulls are here for the inner nodes.

* kb_ref_ncas: 10 fingers of the sink cascode finger (nfet_01v8 W 1 L 1), as MD; MN2's cascode is two of them.
.subckt kb_ref_ncas d g s vss
XF1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF5 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF6 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF7 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF8 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF9 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kb_ref_ncas

* kb_ref_pcas: 8 fingers of the source cascode finger (pfet_01v8_lvt W 2 L 0.5), as MD_p: with its gate on
* vkp it holds the PMOS device above it at VSD = VSG(MKP) - VSG(cascode), the VSD of the source bank.
.subckt kb_ref_pcas d g s vdd
XF1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF7 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF8 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kb_ref_pcas

.subckt kb_ref vdd vss pdn pdb nb pb nbs vkn pbs vkp
* --- NMOS side: unit nfet_01v8 W/L 12/6 = 72 um2 (>= 70 um2 for <= 0.9% per pair), Vov1 about 0.15 V
* MN1: the reference branch's diode (1 unit)
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MN2: K = 4 units, source on RS
XMN2A n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2B n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2C n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2D n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MNC2: MN2's cascode, gate vkn, 20 fingers (half MD's density): its source sits about 30 mV above
* VDS(MB), which leaves MN2 about 0.12 V across it after the RS drop
XMNC2A pb vkn n2d vss kb_ref_ncas
XMNC2B pb vkn n2d vss kb_ref_ncas
* RS: res_high_po W 0.69, four segments of 5.6 um in series (about 15 kOhm at tt; tuned for 5 uA at tt)
XRS1 n2s rs1 vss sky130_fd_pr__res_high_po w=0.69 l=5.6
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=5.6
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=5.6
XRS4 rs3 vss vss sky130_fd_pr__res_high_po w=0.69 l=5.6
* NMOS legs, the MN1 unit, gate nb: into pbs (the source bank's input; uncascoded, DR-5) and into vkp
XMNL1 pbs nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNL2 vkp nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* --- PMOS side: unit pfet_01v8 W/L 60/4 = 240 um2 (>= 210 um2), VSG about 1.11 V at tt, 1.2 V at ss_cold
* MP2: diode of the loop
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* MP1: the reference branch's PMOS, under its lvt cascode (gate vkp) into MN1
XMP1 p1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC1 nb vkp p1m vdd kb_ref_pcas
* PMOS legs, the MP1 unit and the MP1 cascode: into nbs (the sink bank's input) and into vkn (MK)
XMPL1 l1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPLC1 nbs vkp l1m vdd kb_ref_pcas
XMPL2 l2m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPLC2 vkn vkp l2m vdd kb_ref_pcas
* --- PD: inner midpoints pulled to vss (no node floats); off in operation (VGS 0, pA)
* The PMOS midpoints go to vss, not vdd: their lvt cascodes' drains (nb, nbs, vkn) are at vss in PD, and
* an lvt cascode at VSG = 0 with VDD across it leaks about 75 nA a finger at ff_hot (0.4 uA a cascode);
* with the midpoint at vss it has no VSD, and the path from vdd is the pfet_01v8 unit's leakage (fA).
XPD1 n2d pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 p1m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 l1m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 l2m pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire loads of the inner nets
Cw_n2d n2d vss 5f
Cw_n2s n2s vss 5f
Cw_p1m p1m vss 5f
Cw_l1m l1m vss 5f
Cw_l2m l2m vss 5f
.ends kb_ref
