kunzite-bias start: settling after a supply ramp, a PD release, a PD pulse and a trim code change
* ============================================================================
* start.spice  Start-up, wake from PD, PD pulse, trim code step
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/enables.spice

* Gear integration, because the trapezoidal rule leaves a standing ringing in the
* decoupling capacitors' currents after the 1 ns PD edges.
.option method=gear

* load rails, sink pins near 0.9 V at tt
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

* supply ramp, PD high from 60 to 100 us, then for 200 ns at 130 us
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 dc 0 pwl(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0 130u 0 130.001u {vdd} 130.2u {vdd} 130.201u 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* trim pins through 1 kOhm: reset code 0110, code 0 at 160 us, code 15 at 200 us
vt0 td0 0 dc 0 pwl(0 0 200u 0 200.005u {vdd})
vt1 td1 0 dc {vdd} pwl(0 0 10u {vdd} 160u {vdd} 160.005u 0 200u 0 200.005u {vdd})
vt2 td2 0 dc {vdd} pwl(0 0 10u {vdd} 160u {vdd} 160.005u 0 200u 0 200.005u {vdd})
vt3 td3 0 dc 0 pwl(0 0 200u 0 200.005u {vdd})
rt0 td0 trim0 1k
rt1 td1 trim1 1k
rt2 td2 trim2 1k
rt3 td3 trim3 1k

* sink loads, rail ramped with the supply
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

.control
set num_threads=1

* injector probes
* A save inside a sourced script drops device values such as @m...[id] from a
* transient, so the deck saves through the variable $probe instead.
shell python3 $ROOT/benches/start.py probe $ROOT
source start.vars.ngs

* ramp and PD cycles, from an unpowered start
save i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(pd) v(xdut.nb) v(xdut.pb) v(vdd) $stnode $probe
tran 10n 260u uic
linearize
wrdata start.tran.txt i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(pd) v(xdut.nb) v(xdut.pb) v(vdd) $stnode $probe

* conducting operating point: full supply, PD low
* A DC solve of the self-biased loop stalls in Newton or lands in its dead state, so a
* separate power-up gives every node's .nodeset and the .op starts there.
tran 100n 40u uic
wrnodev start_nodes.txt
shell python3 $ROOT/kbias/nodeset.py start_nodes.txt run.sp start_point.sp
source start_point.sp
op
print i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) > start.op.txt

* operating point at code 15
let vhigh = @vt1[dc]
alter vt0 dc = vhigh
alter vt3 dc = vhigh
op
print i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) > start.op15.txt
.endc
.end
