kunzite-bias main: the twelve output currents at 0.9 V after a supply ramp, their ratio to the reference branch, quiescent current
* The supply ramps from 0 to VDD in 10 us with PD low (held through 1 kOhm); the outputs then carry
* their currents into their loads. A DC sweep of the load rails then gives each current at exactly 0.9 V.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

vsup vdd 0 pwl(0 0 10u {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: their rail is a source of its own that ramps with the supply; each pin's current is read by a 0 V source
vrs rails 0 pwl(0 0 10u {vrs0})
vms0 rails rs0 0
xls0 rs0 isnk0 kb_load_sink
vms1 rails rs1 0
xls1 rs1 isnk1 kb_load_sink
vms2 rails rs2 0
xls2 rs2 isnk2 kb_load_sink
vms3 rails rs3 0
xls3 rs3 isnk3 kb_load_sink
vms4 rails rs4 0
xls4 rs4 isnk4 kb_load_sink
vms5 rails rs5 0
xls5 rs5 isnk5 kb_load_sink
vms6 rails rs6 0
xls6 rs6 isnk6 kb_load_sink
vms7 rails rs7 0
xls7 rs7 isnk7 kb_load_sink
* source loads: their rail is a source of its own at a fixed level
vrr railr 0 {vrr0}
vmr0 rr0 railr 0
xlr0 rr0 isrc0 kb_load_src
vmr1 rr1 railr 0
xlr1 rr1 isrc1 kb_load_src
vmr2 rr2 railr 0
xlr2 rr2 isrc2 kb_load_src
vmr3 rr3 railr 0
xlr3 rr3 isrc3 kb_load_src

.control
set num_threads=1
tran 20n 60u
meas tran q0 find v(isnk0) at=59u
meas tran q1 find i(vms0) at=59u
meas tran q2 find i(vms7) at=59u
meas tran q3 find v(isrc0) at=59u
meas tran q4 find i(vmr0) at=59u
meas tran q5 find i(vmr3) at=59u
meas tran q6 find i(vsup) at=59u
meas tran q7 find v(xdut.nb) at=59u
meas tran q8 find v(xdut.pb) at=59u
meas tran q9 find v(xdut.vkn) at=59u
meas tran q10 find v(xdut.vkp) at=59u
meas tran q11 find v(xdut.nbs) at=59u
meas tran q12 find v(xdut.pbs) at=59u
meas tran q13 find v(xdut.xcore.xref.n2d) at=59u
meas tran q14 find v(xdut.xcore.xref.n2s) at=59u
meas tran q15 find v(xdut.xcore.xref.p1m) at=59u
meas tran q16 find v(xdut.xcore.xsnk.xo0.mid) at=59u
meas tran q17 find v(xdut.xsrc.xo0.mid) at=59u
meas tran q18 find v(xdut.xstart.st) at=59u
.endc
.end
