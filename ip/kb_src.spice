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

* ---------------------------------------------------------------- one output
* The enable ramps rp over about 1.5 us; the follower XPS moves the cascode gate g and the
* blocker XBK cuts the midpoint, both from rp, so MB_p's channel charge reaches pbs slowly.
.subckt kb_src_out vdd vss pdn pdb nbs pbs vkp out en
* MB_p: 240 um2 for matching; W/L 60 keeps VSDSAT at 0.05 .. 0.08 V
XMB m1 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* XBK: standard-Vt blocker, so a disabled output does not leak through the lvt cascode
* W/L 24: 2 mV at 5 uA on, 0.04 nA at tt off; its gate rp turns it on before g's window
XBK mid rp m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MD_p: cascode, alone on the pin
XMD out g mid vdd kb_src_cas
* MPD: PD pull-downs; to vss, since an lvt cascode with VDD across it leaks
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPM m1 pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enable: the pin's inverter at L 0.5, as the trim bits
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ramp rp, current-starved from the mirrors' gates with the sources on enb
* Biased from pbs and nbs, whose low overdrive keeps each device's channel charge small.
* XRU: L 4, rp rises across the window in about 1.5 us
XRU rp pbs enb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XRD: L 2.5, rp falls across the window in about 1.5 us
XRD rp nbs enb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XCR: 200 fF to vss above VT; to vss so that rp, low while enabled, carries no supply ripple
XCR vss rp vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XPS: follower to vkp, g = rp + VT until g reaches vkp, then a switch; lvt, for 0.8 V of overdrive on
XPS vkp rp g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XGU: the follower's load while rp rises, off while enabled (VSG 0.4 V below VT)
XGU g pbs enb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PD: rp held at enb, so that an enabled output's g follows vkp down at the wake with no ramp
XPDR rp pdb enb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDRN rp pdn enb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PD pull-up of g
XPDG g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_src_out

.subckt kb_src vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3 isrc0_en isrc1_en isrc2_en isrc3_en nbs
* MA_p: input, the MB_p unit at MB_p's VSD
XMA xa pbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* MC_p: input cascode, drain on MA_p's gate
XMC pbs vkp xa vdd kb_src_cas
* MPA: PD pull-up
XMPA xa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0 vdd vss pdn pdb nbs pbs vkp isrc0 isrc0_en kb_src_out
XO1 vdd vss pdn pdb nbs pbs vkp isrc1 isrc1_en kb_src_out
XO2 vdd vss pdn pdb nbs pbs vkp isrc2 isrc2_en kb_src_out
XO3 vdd vss pdn pdb nbs pbs vkp isrc3 isrc3_en kb_src_out
.ends kb_src
