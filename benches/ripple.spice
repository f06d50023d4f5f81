kunzite-bias ripple: every output's small-signal current for 50 mV of supply ripple
* ============================================================================
* ripple.spice  Supply ripple to the outputs, 10 kHz to 10 MHz
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice
.option method=gear

* power-up, then rail ramps (V, s)
.param vrs_lo = -0.4   vrs_hi = 1.0
.param vrr_lo = -0.3   vrr_hi = 0.8
.param t_up   = 10u    t_start = 40u   t_stop = 1440u

* supply with the ripple, and PD
vsup vdd 0 dc {vdd} ac 0.05 pwl(0 0 {t_up} {vdd})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, rail stacked on the supply so that the ripple reaches them
vrs rails vdd pwl(0 0 {t_up} {vrs_lo} {t_start} {vrs_lo} {t_stop} {vrs_hi})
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

* source loads, rail referred to ground
vrr railr 0 pwl(0 0 {t_up} {vrr_lo} {t_start} {vrr_lo} {t_stop} {vrr_hi})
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

* rails that put every pin at 0.9 V
* A DC sweep of this circuit stalls in Newton at every point, so the rails are ramped in a
* transient at 1 V/ms or slower, which stays quasi-static. Each transient here starts
* unpowered (uic), which is exact because every source is 0 at t = 0.
tran 2u 1440u 40u uic
let rail_snk = v(rails) - v(vdd)
let rail_src = v(railr)
wrdata ripple_snk.txt rail_snk v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
wrdata ripple_src.txt rail_src v(isrc0) v(isrc1) v(isrc2) v(isrc3)
shell python3 $ROOT/benches/ripple.py trim

* power-up onto the trimmed rails
* The operating point converges without gmin stepping only from a .nodeset on every node,
* so the final node voltages seed a copy of the netlist that the .op and AC run on.
source ripple_hold.ngs
tran 100n 40u uic
wrnodev ripple_nodes.txt
shell python3 $ROOT/kbias/nodeset.py ripple_nodes.txt run.sp ripple_point.sp
source ripple_point.sp
source ripple_trim.ngs

* operating point and AC
shell python3 $ROOT/kbias/probe.py $ROOT ref id ripple_ref
source ripple_ref.save.ngs
save all $ripple_ref_save
op
wrdata ripple_op.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source ripple_ref.dump.ngs
ac dec 20 10k 10meg
wrdata ripple_ac.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
wrdata ripple_bias.txt v(vdd) v(xdut.nb) v(xdut.pb) v(xdut.nbs) v(xdut.vkn) v(xdut.pbs) v(xdut.vkp)

* the same ripple on the load rails only, the macro's supply quiet
* This run gives each pin's own admittance, so the post script can split the output's ripple
* into the part that the pin's voltage drives and the part that arrives through the bias nets.
alter @vsup[acmag] = 0
alter @vrs[acmag] = 0.05
alter @vrr[acmag] = 0.05
ac dec 20 10k 10meg
wrdata ripple_pin.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
.endc
.end
