kunzite-bias swing: every output's current across its whole output swing
* ============================================================================
* swing.spice  Output current from rail to rail, on slow ramps
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/ip/kb_vkp.spice
.include $ROOT/ip/kb_src.spice
.include $ROOT/ip/kb_startup.spice
.include $ROOT/ip/kb_pd.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice

* supply and PD
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 dc 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* sink loads, read by 0 V sources
vrs rails 0 pwl(0 0 10u 2.05)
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
vrr railr 0 pwl(0 0 10u 0.25)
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
shell python3 $ROOT/kbias/probe.py $ROOT ref id swing_ref

* sink ramp
* The rail rises at 1 V/ms from 0.8 to 3.0 V, so every sink pin runs from 0 V (load cut off) to
* above 1.6 V at every corner. A 2 us step limit gives a point every 2 mV.
alter @vrs[pwl] = [ 0 0 10u 0.8 50u 0.8 2250u 3.0 ]
alter @vrr[pwl] = [ 0 0 10u 0.25 ]
source swing_ref.save.ngs
save all $swing_ref_save
tran 1u 2250u 51u 2u
wrdata swing_snk.txt v(vdd) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source swing_ref.dump.ngs
shell mv swing_ref.txt swing_ref_snk.txt

* source ramp
* The rail rises at 1 V/ms from -0.9 V (pins below 0 V) to 50 mV under the supply, where every
* source has run out of headroom. A higher rail would forward-bias the loads' pin junctions.
let rail_end = @vsup[dc] - 0.05
let t_end = 100u + (rail_end + 0.9) * 1m
alter @vrs[pwl] = [ 0 0 10u 2.05 ]
alter @vrr[pwl] = [ 0 0 10u -0.9 100u -0.9 $&t_end $&rail_end ]
source swing_ref.save.ngs
save all $swing_ref_save
tran 1u $&t_end 91u 2u
wrdata swing_src.txt v(vdd) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source swing_ref.dump.ngs
shell mv swing_ref.txt swing_ref_src.txt
.endc
.end
