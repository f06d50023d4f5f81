* kb_startup: start-up of the self-biased reference.
* Ports: vdd vss pdn pdb nb pb.
* While the reference is off (nb low), MS is off and MPU pulls the sense node st up; the injector MI,
* drain on pb and source on nb, then draws current out of the PMOS diode and into the NMOS diode at
* once: it pulls pb down and nb up together, so the loop cannot hold at zero through the cascode gates
* vkn and vkp, which follow the legs (DR-7). Once nb carries about a fifth of its current, MS outsinks
* MPU, st falls to vss and MI's gate sits about 0.6 V below its source: off, fA (startup_off).
* In PD (pdn high) MPU is off and MSW holds st at vss.
.subckt kb_startup vdd vss pdn pdb nb pb
* MS: sense leg from nb, W/L 3/6 = 1/4 of the MN1 unit: 1.25 uA at full current, above MPU's 0.3 uA
* from about a quarter of full current up
XMS st nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MPU: weak pull-up, long pfet_01v8 W/L 0.42/20, about 0.3 uA at VSG 1.8 V; gate pdn: off in PD
XMPU st pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MI: injector from pb to nb, W/L 2/1: several uA with st at vdd and nb near 0 (>= 2.5 uA, DR-7)
XMI pb st nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MSW: holds st at vss in PD
XMSW st pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load of the sense node
Cw_st st vss 5f
.ends kb_startup
