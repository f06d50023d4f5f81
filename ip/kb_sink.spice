* ============================================================================
* kb_sink.spice  eight 5 uA wide-swing cascode sinks
* ============================================================================

* Cascode: 10 MK fingers, the least drain that keeps MB 60 mV above VDSAT at 0.4 V
.subckt kb_sink_cas d g s vss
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
.ends kb_sink_cas

* ---------------------------------------------------------------- one output
* The enable ramps the cascode gate g over about 1 us through the follower XPS, so that MB's
* channel charge reaches nbs slowly (MB goes between saturation and triode as the current stops).
.subckt kb_sink_out vdd vss pdn pdb pbs nbs vkn out en
* MB: 141 um2 for <= 1.5 % at the cold corners; W/L 18 keeps VDSAT at 0.05 .. 0.08 V
XMB mid nbs vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=2.8 nf=1 ad=14.616 as=14.616 pd=101.38 ps=101.38
* MD: cascode, alone on the pin
XMD out g mid vss kb_sink_cas
* MPD: PD pull-down
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enable: the pin's inverter at L 0.5, as the trim bits, then a second one
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAP ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN ena enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ramp r, current-starved from the mirrors' gates with the sources on ena
* Biased from pbs and nbs, whose low overdrive keeps each device's channel charge small.
* XRU: r rises 0.4 V/us at tt (80 nA into XCR), g crosses its window in about 1 us
XRU r pbs ena vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XRD: r falls 0.2 V/us at tt, g crosses its window in about 2 us
XRD r nbs ena vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XCR: 200 fF above VT, little below, so r crosses the dead zone below VT fast
XCR vss r vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XPS: follower from vkn, g = r - VT until g reaches vkn, then a switch; lvt, so that at
* 1.62 V its on-resistance still holds g to vkn against the pin at 10 MHz
XPS vkn r g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XGD: the follower's load while r falls, off while enabled (nbs below vkn)
XGD g nbs ena vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PD: r held at ena, so that an enabled output's g follows vkn up at the wake with no ramp
XPDR r pdn ena vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDRP r pdb ena vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PD pull-down of g
XPDG g pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_sink_out

.subckt kb_sink vss pdn nbs vkn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en vdd pbs pdb
* MA: input, the MB unit at MB's VDS
XMA xa nbs vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=2.8 nf=1 ad=14.616 as=14.616 pd=101.38 ps=101.38
* MC: input cascode, drain on MA's gate (one-VGS input)
XMC nbs vkn xa vss kb_sink_cas
* MPA: PD pull-down
XMPA xa pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0 vdd vss pdn pdb pbs nbs vkn isnk0 isnk0_en kb_sink_out
XO1 vdd vss pdn pdb pbs nbs vkn isnk1 isnk1_en kb_sink_out
XO2 vdd vss pdn pdb pbs nbs vkn isnk2 isnk2_en kb_sink_out
XO3 vdd vss pdn pdb pbs nbs vkn isnk3 isnk3_en kb_sink_out
XO4 vdd vss pdn pdb pbs nbs vkn isnk4 isnk4_en kb_sink_out
XO5 vdd vss pdn pdb pbs nbs vkn isnk5 isnk5_en kb_sink_out
XO6 vdd vss pdn pdb pbs nbs vkn isnk6 isnk6_en kb_sink_out
XO7 vdd vss pdn pdb pbs nbs vkn isnk7 isnk7_en kb_sink_out
.ends kb_sink
