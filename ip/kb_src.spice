* kb_src: four 5 uA sources, the PMOS image of kb_sink (wide-swing cascode, one-VSG input).
* Ports: vdd vss pdn pdb pbs vkp isrc0 .. isrc3.
* The input gives 5 uA to kb_ref's NMOS leg out of pbs. MA_p's gate is pbs, the drain of its cascode
* MC_p; MC_p and every MD_p have their gates on vkp (kb_vkp), so MA_p and each MB_p sit at the same VSD.
* Mirror devices are pfet_01v8 (best matching); cascodes are pfet_01v8_lvt, the type of MKP (DR-3).
* In PD (pdb low) kb_pd pulls pbs and vkp to vdd. The input midpoint xa is pulled to vdd (MC_p then has
* pbs = xa = vdd: no VSD); each output midpoint is pulled to vss (pdn high): an output's pin stays at its
* load's level, and an lvt cascode at VSG = 0 with its VSD across it leaks about 75 nA a finger at ff_hot
* (0.3 uA an output, against pd_leak's 50 nA); with mid at vss the pin is MD_p's source, VSG = pin - vdd
* is about -1 V, and the path from vdd is MB_p's pfet_01v8 leakage (fA).

* kb_src_cas: one cascode, 8 parallel fingers of the Vkp finger (pfet_01v8_lvt W 2 L 0.5, as MKP).
* 8 fingers per MKP finger (kbias.size, docs/sizing.md): with the pin at its VDD - 0.4 V edge VSD(MB_p) =
* 0.12 V (ss_cold) .. 0.20 V (ff_hot); vdsat 0.07 .. 0.14 V, VDD - Vout,max <= 0.343 V; of all candidates the
* most slack to both bounds, 8 mV at ff_hot (short of the 10 mV aim); drain width 16 um (DR-6).
.subckt kb_src_cas d g s vdd
XF1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF7 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF8 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kb_src_cas

* kb_src_out: one output, MB_p under its cascode MD_p, and the PD pull-down of their midpoint.
.subckt kb_src_out vdd vss pdn pbs vkp out
* MB_p: mirror unit, pfet_01v8 W/L 120/2 = 240 um2 (>= 210 um2, DR-4); W/L 60 keeps vdsat at 0.05 .. 0.08 V,
* so that VSD(MB_p) - vdsat >= 63 mV at every corner with the pin at VDD - 0.4 V (kbias.size)
XMB mid pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* MD_p: cascode, gate on vkp; its drain is the pin
XMD out vkp mid vdd kb_src_cas
* MPD: PD pull-down of the midpoint (see the header); off in operation (VGS 0, pA at VDS 1.8 V)
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load of the midpoint (a wire over the bank's n-well, so to vdd)
Cw_mid mid vdd 5f
.ends kb_src_out

.subckt kb_src vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3
* MA_p: input unit, the same 120/2 unit as every MB_p, at the same VSD
XMA xa pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* MC_p: the input's cascode, the same 8 fingers as MD_p; its drain pbs is MA_p's gate
XMC pbs vkp xa vdd kb_src_cas
* MPA: PD pull-up of the input midpoint
XMPA xa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_xa xa vdd 5f
XO0 vdd vss pdn pbs vkp isrc0 kb_src_out
XO1 vdd vss pdn pbs vkp isrc1 kb_src_out
XO2 vdd vss pdn pbs vkp isrc2 kb_src_out
XO3 vdd vss pdn pbs vkp isrc3 kb_src_out
.ends kb_src
