kunzite-bias ramps: a 1 ms supply ramp, then a brown-out and a re-ramp (a crossing, run by make crossings)
* One transient with PD low (held through 1 kOhm): the supply ramps from 0 to VDD in 1 ms and holds to
* 1.1 ms; it then falls to 0.6 V in 1 us (a brown-out: below any working point of the loop), stays there
* 20 us, and re-ramps to VDD in 10 us (from 1.121 to 1.131 ms); the record ends at 1.2 ms.
* benches/ramps.py prints slow_ramp_us (time after the end of the 1 ms ramp until every output stays
* within 2% of final) and reramp_us (the same after the re-ramp), and no figure unless each final
* current is within 2% of the conducting operating point (an .op started near the conducting state by
* the .nodeset below, as in benches/start.spice), itself above half the 5 uA design value.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
* Gear integration, as in benches/start.spice
.option method=gear
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd} 1.1m {vdd} 1.101m 0.6 1.121m 0.6 1.131m {vdd})
vpd pdrv 0 dc 0
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: their rail rides on the supply (2.05 V at full supply), so the ramp and the brown-out reach
* them as on the die; each pin's current is read by a 0 V source
vrs rails vdd dc {vrs0 - vdd}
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

* toward the conducting state, for the .op only (see the header)
.nodeset v(xdut.nb)=0.67 v(xdut.vkn)=0.8 v(xdut.pb)={vdd - 1.15} v(xdut.vkp)={vdd - 0.6}

.control
set num_threads=1
* conducting operating point: full supply, PD low (the sources' dc values)
op
print i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) > ramps.op.txt
save i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(vdd)
tran 100n 1.2m
linearize
wrdata ramps.tran.txt i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(vdd)
.endc
.end
