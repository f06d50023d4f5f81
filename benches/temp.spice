kunzite-bias temp: every output's current at 0.9 V at one temperature
* ============================================================================
* temp.spice  Output currents at 0.9 V at one temperature
* ============================================================================
.include $SIGNOFF_HEADER
.temp $TEMP
$MACRO
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice
.option method=gear

* rest rails: sink pins 1.15 V below, source pins 0.65 V above
.param vrs0 = 2.05   vrr0 = 0.25   t_up = 10u

* supply and PD
vsup vdd 0 dc {vdd} pwl(0 0 {t_up} {vdd})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, read by 0 V sources
vrs rails 0 dc {vrs0} pwl(0 0 {t_up} {vrs0})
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

* source loads, read by 0 V sources
vrr railr 0 dc {vrr0} pwl(0 0 {t_up} {vrr0})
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

* power-up
* A plain .op of the macro falls back to gmin stepping, so the operating point is seeded with every
* node's voltage at the end of a power-up transient (uic: every source is 0 at t = 0).
tran 100n 40u uic
wrnodev temp_nodes.txt
shell python3 $ROOT/kbias/nodeset.py temp_nodes.txt run.sp temp_point.sp
source temp_point.sp

* operating point at the rest rails
op
wrdata temp_op0.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)

* each load's rail moved by its pin's error, twice, then the operating point at 0.9 V
shell python3 $ROOT/benches/temp.py trim temp_op0.txt temp_trim1.ngs
source temp_trim1.ngs
op
wrdata temp_op1.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
shell python3 $ROOT/benches/temp.py trim temp_op1.txt temp_trim2.ngs temp_trim1.ngs
source temp_trim2.ngs
source temp_ref.save.ngs
save all $temp_ref_save
op
wrdata temp_op.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source temp_ref.dump.ngs
.endc
.end
