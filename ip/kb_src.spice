* ============================================================================
* kb_src.spice  four 5 uA wide-swing cascode sources
* ============================================================================

* Cascode: 8 MKP fingers, the most slack to both compliance bounds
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

* One output
.subckt kb_src_out vdd vss pdn pbs vkp out
* MB_p: 240 um2 for matching; W/L 60 keeps VSDSAT at 0.05 .. 0.08 V
XMB mid pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* MD_p: cascode, alone on the pin
XMD out vkp mid vdd kb_src_cas
* MPD: PD pull-down; to vss, since an lvt cascode with VDD across it leaks
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load, over the n-well
Cw_mid mid vdd 5f
.ends kb_src_out

.subckt kb_src vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3
* MA_p: input, the MB_p unit at MB_p's VSD
XMA xa pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* MC_p: input cascode, drain on MA_p's gate
XMC pbs vkp xa vdd kb_src_cas
* MPA: PD pull-up
XMPA xa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_xa xa vdd 5f
XO0 vdd vss pdn pbs vkp isrc0 kb_src_out
XO1 vdd vss pdn pbs vkp isrc1 kb_src_out
XO2 vdd vss pdn pbs vkp isrc2 kb_src_out
XO3 vdd vss pdn pbs vkp isrc3 kb_src_out
.ends kb_src
