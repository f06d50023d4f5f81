kunzite-bias main: the twelve outputs at 0.9 V after a supply ramp, their ratio to the reference branch, quiescent current
* 1. Power-up: the supply ramps 0 -> VDD in 10 us with PD held low through 1 kOhm; each load's rail is a
*    source of its own that ramps with the supply. At 40 us the macro's supply current and every output
*    current are taken from the transient.
* 2. DC sweeps (sources at their dc values: VDD and the rails) of the sink loads' rail and then of the source loads' rail move every pin through 0.9 V;
*    benches/main.py interpolates each output at exactly 0.9 V, takes the reference-branch current (MN1's
*    drain current, MN1 found by its nets in the simulated netlist) at the same point, and checks that
*    the transient's currents lie on the DC curves (a macro that did not start prints no figure).
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
* load rails: a sink pin sits about 1.15 V below its rail, a source pin about 0.65 V above its rail
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: rail ramps with the supply; each pin's current is read by a 0 V source in its rail
vrs rails 0 dc {vrs0} pwl(0 0 10u {vrs0})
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
* source loads: rail at a fixed level; each pin's current is read by a 0 V source in its rail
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
set wr_singlescale
shell python3 $ROOT/kbias/probe.py $ROOT ref id main_ref
source main_ref.save.ngs
save all $main_ref_save
tran 20n 40u
wrdata main_tran.txt i(vsup) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
dc vrs 1.2 3.4 0.02
wrdata main_snk.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source main_ref.dump.ngs
shell mv main_ref.txt main_ref_snk.txt
save all $main_ref_save
dc vrr -0.6 1.2 0.02
wrdata main_src.txt v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source main_ref.dump.ngs
shell mv main_ref.txt main_ref_src.txt
.endc
.end
