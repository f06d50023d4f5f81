kunzite-bias model fixture: output currents against pin voltage, supply and ripple
* ============================================================================
* model.spice  Fixture shared by the transistors and the model
* ============================================================================
* dut.spice, written into the run folder, defines kunzite_bias as transistors or as the model.
.include dut.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice
.option method=gear

* power-up, then rail ramps (V, s)
.param vrs_lo = -1.1   vrs_hi = 0.5
.param vrr_lo = -0.5   vrr_hi = 1.2
.param t_up   = 10u    t_start = 40u   t_stop = 1740u

* supply with its ripple, the macro's own supply current, PD
vsup vdd 0 dc {vdd} ac 0.05 pwl(0 0 {t_up} {vdd})
vmdd vdd vddm 0
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vddm 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, rail stacked on the supply so that the ripple reaches them
vrs rails vdd dc 0 ac 0 pwl(0 0 {t_up} {vrs_lo} {t_start} {vrs_lo} {t_stop} {vrs_hi})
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
vrr railr 0 dc 0 ac 0 pwl(0 0 {t_up} {vrr_lo} {t_start} {vrr_lo} {t_stop} {vrr_hi})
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
set appendwrite

* rail ramps at three supplies
* A DC sweep of the macro stalls in Newton, so the rails are ramped at about 1 V/ms in a
* transient that starts unpowered (uic: every source is 0 at t = 0).
foreach supply 1.62 1.80 1.98
  alter @vsup[pwl] = [ 0 0 10u $supply ]
  tran 2u 1740u 40u uic
  let rail_snk = v(rails) - v(vdd)
  wrdata model_ramp.txt v(vdd) i(vmdd) rail_snk v(railr) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
end
unset appendwrite

* power-up onto the rails that put every pin at 0.9 V
* The operating point converges without gmin stepping only from a .nodeset on every node.
shell python3 $ROOT/benches/model.py trim
source model_hold.ngs
tran 100n 40u uic
wrnodev model_nodes.txt
shell python3 $ROOT/kbias/nodeset.py model_nodes.txt model.sp model_point.sp
source model_point.sp
source model_trim.ngs

* operating point, supply ripple, pin admittance
op
wrdata model_op.txt v(vdd) i(vmdd) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
ac dec 10 1k 100meg
wrdata model_ac_supply.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
alter vsup ac = 0
alter vrs ac = 0.05
alter vrr ac = 0.05
ac dec 10 1k 100meg
wrdata model_ac_pin.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
.endc
.end
