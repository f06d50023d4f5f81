kunzite-bias enable: one sink and one source switched off and on, their off current over the pin range
* ============================================================================
* enable.spice  Enable toggles, kick on the other outputs, off current
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.option method=gear

* supply and PD
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 dc 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset

* run 1 (sweep = 0) toggles, run 2 (sweep = 1) holds isnk0 and isrc0 off and ramps their pins
.param sweep=0
.param von={vdd*(1-sweep)}

* enables through 1 kOhm: isnk0_en and isrc0_en switched with 1 ns edges, the others high
* isnk0 off at 30 us and on at 50 us, isrc0 off at 70 us and on at 90 us
vens es 0 dc 0 pwl(0 0 8u 0 10u {von} 30u {von} 30.001u 0 50u 0 50.001u {von})
rens es isnk0_en 1k
venr er 0 dc 0 pwl(0 0 8u 0 10u {von} 70u {von} 70.001u 0 90u 0 90.001u {von})
renr er isrc0_en 1k
re1 vdd isnk1_en 1k
re2 vdd isnk2_en 1k
re3 vdd isnk3_en 1k
re4 vdd isnk4_en 1k
re5 vdd isnk5_en 1k
re6 vdd isnk6_en 1k
re7 vdd isnk7_en 1k
re9 vdd isrc1_en 1k
re10 vdd isrc2_en 1k
re11 vdd isrc3_en 1k

* sink loads, read by 0 V sources; isnk0's on a rail of its own
vrs rails 0 pwl(0 0 10u 2.05)
* In run 2 that rail follows the tester below, so the load is off and no junction of it conducts.
vrs0 rail0 0 pwl(0 0 10u {2.05*(1-sweep)} 50u {2.05*(1-sweep)} 1500u {2.05*(1-sweep) + sweep*vdd})
vms0 rail0 rs0 0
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

* source loads, read by 0 V sources; isrc0's on a rail of its own
vrr railr 0 pwl(0 0 10u 0.25)
* In run 2 that rail follows the tester below, so the load is off and no junction of it conducts.
vrr0 railr0 0 pwl(0 0 10u {0.25*(1-sweep)} 50u {0.25*(1-sweep)} 1500u {0.25*(1-sweep) + sweep*vdd})
vmr0 rr0 railr0 0
xlr0 rr0 isrc0 kb_load_src
vmr1 rr1 railr 0
xlr1 rr1 isrc1 kb_load_src
vmr2 rr2 railr 0
xlr2 rr2 isrc2 kb_load_src
vmr3 rr3 railr 0
xlr3 rr3 isrc3 kb_load_src

* testers on isnk0 and isrc0, open in run 1 (1 TOhm), in run 2 ramping the disabled pins from
* 0 to VDD at about 1.2 V/ms
.param rtest={1e12*(1-sweep) + 1}
vts tps 0 pwl(0 0 50u 0 1500u {vdd})
rts tps isnk0 {rtest}
vtr tpr 0 pwl(0 0 50u 0 1500u {vdd})
rtr tpr isrc0 {rtest}

.control
set num_threads=1
set wr_singlescale

* toggles after a settled power-up
save i(vsup) i(vrs0) i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3)
tran 10n 110u 0 20n
wrdata enable_tran.txt i(vsup) i(vrs0) i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3)

* off current: both disabled from the start, their pins ramped by the testers
alterparam sweep=1
reset
save v(vdd) v(isnk0) i(vts) v(isrc0) i(vtr)
tran 1u 1500u 51u 2u
wrdata enable_off.txt v(vdd) v(isnk0) i(vts) v(isrc0) i(vtr)
.endc
.end
