kunzite-bias line: every output's current at exactly 0.9 V on its pin, as the supply moves from 1.62 to 1.98 V
* ============================================================================
* line.spice  Outputs at 0.9 V over seven supply values
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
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

* sink loads on a rail stacked on the supply, read by 0 V sources
vrs rails vdd pwl(0 0 10u 0.25)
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
set appendwrite
option method=gear
shell python3 $ROOT/kbias/probe.py $ROOT ref id line_ref_snk
shell python3 $ROOT/kbias/probe.py $ROOT ref id line_ref_src

* one power-up and two rail ramps per supply value
* Each ramp runs at 1 V/ms and moves every pin through 0.9 V at every corner. Only the ramps are
* recorded, appended supply after supply.
foreach supply 1.62 1.68 1.74 1.80 1.86 1.92 1.98
  alter @vsup[pwl] = [ 0 0 10u $supply ]

  * sink ramp
  alter @vrs[pwl] = [ 0 0 10u -0.4 50u -0.4 1450u 1.0 ]
  alter @vrr[pwl] = [ 0 0 10u 0.25 ]
  source line_ref_snk.save.ngs
  save all $line_ref_snk_save
  tran 1u 1450u 51u 10u
  wrdata line_snk.txt v(vdd) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
  source line_ref_snk.dump.ngs

  * source ramp
  alter @vrs[pwl] = [ 0 0 10u 0.25 ]
  alter @vrr[pwl] = [ 0 0 10u -0.3 50u -0.3 1150u 0.8 ]
  source line_ref_src.save.ngs
  save all $line_ref_src_save
  tran 1u 1150u 51u 10u
  wrdata line_src.txt v(vdd) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
  source line_ref_src.dump.ngs
end
.endc
.end
