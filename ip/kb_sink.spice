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

* One output
.subckt kb_sink_out vss pdn nbs vkn out
* MB: 141 um2 for <= 1.5 % at the cold corners; W/L 18 keeps VDSAT at 0.05 .. 0.08 V
XMB mid nbs vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=2.8 nf=1 ad=14.616 as=14.616 pd=101.38 ps=101.38
* MD: cascode, alone on the pin
XMD out vkn mid vss kb_sink_cas
* MPD: PD pull-down
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_sink_out

.subckt kb_sink vss pdn nbs vkn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
* MA: input, the MB unit at MB's VDS
XMA xa nbs vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=2.8 nf=1 ad=14.616 as=14.616 pd=101.38 ps=101.38
* MC: input cascode, drain on MA's gate (one-VGS input)
XMC nbs vkn xa vss kb_sink_cas
* MPA: PD pull-down
XMPA xa pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0 vss pdn nbs vkn isnk0 kb_sink_out
XO1 vss pdn nbs vkn isnk1 kb_sink_out
XO2 vss pdn nbs vkn isnk2 kb_sink_out
XO3 vss pdn nbs vkn isnk3 kb_sink_out
XO4 vss pdn nbs vkn isnk4 kb_sink_out
XO5 vss pdn nbs vkn isnk5 kb_sink_out
XO6 vss pdn nbs vkn isnk6 kb_sink_out
XO7 vss pdn nbs vkn isnk7 kb_sink_out
.ends kb_sink
