kunzite-bias main: the twelve outputs at 0.9 V after a supply ramp, their ratio to the reference branch, quiescent current
* ============================================================================
* main.spice  Twelve outputs at 0.9 V, reference ratio, quiescent current
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice

* rest rails: sink pins 1.15 V below, source pins 0.65 V above
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

* supply and PD
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, read by 0 V sources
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

* source loads, read by 0 V sources
vrr railr 0 dc {vrr0} pwl(0 {vrr0} 10u {vrr0})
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
option method=gear
shell python3 $ROOT/kbias/probe.py $ROOT ref id main_ref

* power-up
tran 20n 40u
wrdata main_tran.txt i(vsup) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)

* sink ramp
* The rail rises at 1 V/ms from 1.7 to 2.4 V, where the sink pins cross 0.9 V at every corner, and
* at 10 V/ms outside. Only the ramp is recorded.
alter @vrs[pwl] = [ 0 0 10u 1.2 50u 1.2 100u 1.7 800u 2.4 900u 3.4 ]
alter @vrr[pwl] = [ 0 0 10u 0.25 ]
source main_ref.save.ngs
save all $main_ref_save
tran 1u 900u 51u 5u
wrdata main_snk.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source main_ref.dump.ngs
shell mv main_ref.txt main_ref_snk.txt

* source ramp
* The rail rises at 1 V/ms from -0.2 to 0.7 V, where the source pins cross 0.9 V, and at 10 V/ms
* outside.
alter @vrs[pwl] = [ 0 0 10u 2.05 ]
alter @vrr[pwl] = [ 0 0 10u -0.6 50u -0.6 90u -0.2 990u 0.7 1040u 1.2 ]
source main_ref.save.ngs
save all $main_ref_save
tran 1u 1040u 51u 5u
wrdata main_src.txt v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source main_ref.dump.ngs
shell mv main_ref.txt main_ref_src.txt
.endc
.end
