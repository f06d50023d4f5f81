kunzite-bias ripple: every output's small-signal current for 50 mV of supply ripple, 10 kHz to 10 MHz, pins at 0.9 V
* The supply carries the ripple (ac 0.05 on vsup). The sink loads' rail is a bench source stacked on the
* supply (rails = vdd + vrs), so the ripple reaches the loads as on the die, where they share the supply;
* the source loads' rail is referred to ground, as their NMOS input stage is. PD is held low through 1 kOhm.
* 1. DC sweeps of the sink loads' rail offset vrs and of the source loads' rail vrr (0.1 V steps) find,
*    per pin, the rail at which the pin sits at exactly 0.9 V; benches/ripple.py trim writes ripple_trim.ngs,
*    which sets vrs and vrr to the mean of those and each pin's 0 V ammeter (vmsK, vmrK) to its own
*    small remainder, so that every pin is at 0.9 V at the operating point.
* 2. Operating point, with the reference branch's current (MN1's drain current, MN1 found by its nets in
*    the simulated netlist), every pin voltage and every output's DC current.
* 3. AC from 10 kHz to 10 MHz, 20 points a decade: each output's current and pin voltage.
* benches/ripple.py prints no figure unless the reference branch conducts (more than half of 5 uA), every
* pin sits within 2 mV of 0.9 V and every output carries more than half its design value.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.param vrs0=0.25
.param vrr0=0.25

vsup vdd 0 dc {vdd} ac 0.05
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: the rail rides on the supply; each pin's current is read by a source in its rail (0 V, or
* the pin's trim remainder)
vrs rails vdd dc {vrs0}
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
* source loads: rail referred to ground
vrr railr 0 dc {vrr0}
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
dc vrs -0.4 1.0 0.1
wrdata ripple_snk.txt v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
dc vrr -0.3 0.8 0.1
wrdata ripple_src.txt v(isrc0) v(isrc1) v(isrc2) v(isrc3)
shell python3 $ROOT/benches/ripple.py trim
source ripple_trim.ngs
shell python3 $ROOT/kbias/probe.py $ROOT ref id ripple_ref
source ripple_ref.save.ngs
save all $ripple_ref_save
op
wrdata ripple_op.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source ripple_ref.dump.ngs
ac dec 20 10k 10meg
wrdata ripple_ac.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
.endc
.end
