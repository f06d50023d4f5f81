* A start-up that has lost its nb injector MIP (self-made case for tests/test_start.py): the bench's
* probe must refuse it rather than read the injection from MIN alone.
.subckt kb_startup vdd vss pdn nb pb vkn vkp nbs pbs
XMS st vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU3 st pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW st pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIK vkp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kb_startup
