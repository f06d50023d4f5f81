* kb_ref: self-biased constant-gm (beta-multiplier) reference, with the four legs that feed the banks.
* Ports: vdd vss pdn pdb nb pb nbs vkn pbs vkp.
* Loop: MN1 (1 unit) and MN2 (K = 4 units, RS in its source) under the PMOS mirror MP1:MP2 = 1:1
* (MP2 the diode). Strong inversion: I = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 RS^2), RS = Vov1 / (2 I).
* The reference branch is MN1/MP1: every leg copies it, so each output is two mirror pairs from it (DR-4).
* Every device whose VDS would follow VDD is cascoded, and each leg sits at the VDS of the device that it
* copies (DR-5):
* - MN1 is a one-VGS input, as the sink bank's MA: its gate is nb, the drain of its cascode MNC1 (gate
*   vkn), so MN1 sits at VDS = VGS(MK) - VGS(MNC1) whatever the supply. The NMOS leg into pbs (MNL1) has
*   the same cascode, so it sits at MN1's VDS although pbs = VDD - VSG(MA_p) follows the supply.
* - MN2 has the same cascode as MN1 (same current, same source level): its VDS is MN1's less I RS.
* - MP1 is cascoded from vkp; the PMOS legs have MP1's cascode, so they sit at MP1's VSD.
* - The NMOS leg into vkp (MNL2) stays uncascoded: with a cascode on vkn, vkp would need vkn (through
*   that cascode) while vkn needs vkp (through the PMOS cascode of the vkn leg), a hold at zero (DR-7).
*   Its current only biases the Vkp diode: over 1.62 .. 1.98 V it moves 1.5% (about 0.6 mV of VSG(MKP));
*   a cascoded MNL2 changed the reference's line by 0.01% (scratch .dc of the schematic at tt).
* Start-up is kb_startup's (it pulls pb down and nb up together); PD pulls are here for the inner nodes.

* kb_ref_ncas: 9 fingers nfet_01v8 W 4 L 1; each NMOS cascode here is two of them (18 fingers, W/L 72).
* A wide cascode has a low VGS, which leaves MN1 and MNL1 VDS 0.18 .. 0.28 V (VDS - VDSAT >= 67 mV) and
* MN2 VDS 0.12 .. 0.19 V (VDS - VDSAT >= 58 mV) at the five corners (>= 57 mV at the crossings; scratch .dc
* of the schematic over 1.62 .. 1.98 V); L 1 gives MN2's cascode the output resistance that keeps MN2's
* VDS within 3 mV while pb moves with the supply. These cascodes need no Vk relation (eq. 1.14), so they
* need not share MK's finger; their margins are simulated at each corner. (36 fingers of W 2 L 2 left MN2
* 14 mV less; 9 fingers of W 8 made every DC point of the benches' sweeps fall back to true gmin stepping
* in the simulator's hs mode, several times slower.)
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

* kb_ref_pcas: 7 fingers pfet_01v8_lvt W 8 L 0.5 (W 56; the type and L of MKP and MD_p); each PMOS cascode
* here is one of them. With its gate on vkp it holds the PMOS device above it at
* VSD = VSG(MKP) - VSG(cascode): this width gives MP1 VSD 0.16 .. 0.27 V, VSD - VSDAT >= 79 mV at the five
* corners and the crossings (docs/sizing.md, "Reference headroom", make size; MPL2 74 mV at ss_cold, scratch op);
* line at ss_cold 0.96 % (signoff sim line). Wider is not better: each cascode's drain junction (to the
* n-well at vdd) and its gate-drain overlap (to vkp, which rides vdd) couple supply ripple into nbs and
* vkn; as two of these (W 112) the ripple on nbs at 10 MHz was 0.75 mV against 0.47 mV now, and the ripple
* row at ss_cold 2.97 % against 2.26 % now (design notes, entry 13). (7 fingers of W 2, as MD_p, left MP1
* 40 .. 89 mV, and with MN2's earlier cascode the reference moved 1.0 .. 2.1%; 28 fingers of W 2 made every
* DC point of the benches' sweeps fall back to true gmin stepping in the simulator's hs mode.)
.subckt kb_ref_pcas d g s vdd
XF1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF3 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF4 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF5 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF6 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF7 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kb_ref_pcas

.subckt kb_ref vdd vss pdn pdb nb pb nbs vkn pbs vkp
* --- NMOS side: unit nfet_01v8 W/L 12/6 = 72 um2 (>= 70 um2 for <= 0.9% per pair), Vov1 about 0.15 V
* MN1: the reference branch's NMOS, one unit, gate nb = the drain of its cascode MNC1 (one-VGS input)
XMN1 n1d nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC1A nb vkn n1d vss kb_ref_ncas
XMNC1B nb vkn n1d vss kb_ref_ncas
* MN2: K = 4 units, source on RS, under MNC2 (the cascode of MN1)
XMN2A n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2B n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2C n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2D n2d nb n2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC2A pb vkn n2d vss kb_ref_ncas
XMNC2B pb vkn n2d vss kb_ref_ncas
* RS: res_high_po W 0.69, four segments of 6.01 um in series (about 16 kOhm at tt); tuned for 5.0 uA at tt
XRS1 n2s rs1 vss sky130_fd_pr__res_high_po w=0.69 l=6.01
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=6.01
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=6.01
XRS4 rs3 vss vss sky130_fd_pr__res_high_po w=0.69 l=6.01
* MNL1: NMOS leg into pbs (the source bank's input), the MN1 unit under MN1's cascode
XMNL1 l1n nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNLC1A pbs vkn l1n vss kb_ref_ncas
XMNLC1B pbs vkn l1n vss kb_ref_ncas
* MNL2: NMOS leg into vkp (feeds MKP), the MN1 unit, uncascoded (see the header)
XMNL2 vkp nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* --- PMOS side: unit pfet_01v8 W/L 60/4 = 240 um2 (>= 210 um2), VSG about 1.11 V at tt, 1.2 V at ss_cold
* MP2: diode of the loop
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* MP1: the reference branch's PMOS, under its lvt cascode (gate vkp) into nb
XMP1 p1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC1 nb vkp p1m vdd kb_ref_pcas
* PMOS legs, the MP1 unit under MP1's cascode: into nbs (the sink bank's input) and into vkn (MK)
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
* MN1's and MNL1's midpoints (between an off unit and an off cascode in PD)
XPD5 n1d pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD6 l1n pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_ref
