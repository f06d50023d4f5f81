kunzite-bias ramps: a 1 ms supply ramp, then a brown-out and a re-ramp
* ============================================================================
* ramps.spice  Slow supply ramp and brown-out recovery
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice
* Gear integration, as in start.spice
.option method=gear

* load rails
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

* 1 ms ramp, brown-out to 0.6 V at 1.1 ms, re-ramp to VDD by 1.131 ms
vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd} 1.1m {vdd} 1.101m 0.6 1.121m 0.6 1.131m {vdd})
vpd pdrv 0 dc 0
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, rail stacked on the supply as on the die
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

* source loads, fixed rail
vrr railr 0 {vrr0}
vmr0 rr0 railr 0
xlr0 rr0 isrc0 kb_load_src
vmr1 rr1 railr 0
xlr1 rr1 isrc1 kb_load_src
vmr2 rr2 railr 0
xlr2 rr2 isrc2 kb_load_src
vmr3 rr3 railr 0
xlr3 rr3 isrc3 kb_load_src

* toward the conducting state, for the .op only
* An .op of the self-biased loop can land in its dead state, so the loop's gates are seeded.
.nodeset v(xdut.nb)=0.67 v(xdut.vkn)=0.8 v(xdut.pb)={vdd - 1.15} v(xdut.vkp)={vdd - 0.6}

.control
set num_threads=1

* conducting operating point: full supply, PD low
op
print i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) > ramps.op.txt

* ramp, brown-out and re-ramp
save i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(vdd)
tran 100n 1.2m
linearize
wrdata ramps.tran.txt i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(vdd)
.endc
.end
