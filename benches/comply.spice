kunzite-bias comply: each output's current across its compliance range, against its value at 0.9 V
* Two DC sweeps, PD low through 1 kOhm, every output into its load stage (benches/loads.spice):
* 1. the sink loads' rail vrs from 0.6 to 3.4 V (sink pins about 1.15 V below it) with the source loads'
*    rail at 0.25 V: every sink pin passes below 0.4 V and above 1.4 V at every corner;
* 2. the source loads' rail vrr from -1.4 to 1.3 V (source pins about 0.65 V above it) with the sink
*    loads' rail at 2.05 V: every source pin passes below 0 V and above VDD - 0.4 V.
* The loads' bodies sit on their own rails, so a rail below ground forward-biases nothing (DR-8).
* benches/comply.py interpolates each output at exactly 0.4, 0.9, 1.4 V (sinks) and 0, 0.9, VDD - 0.4 V
* (sources), prints no figure if a sweep does not bracket an edge, and none unless the reference branch
* (MN1, found by its nets in the simulated netlist) carries more than half its design current at every
* sweep point.
.include $ROOT/ip/kunzite_bias.spice
* the blocks that a configuration may not list (signoff drops the copy of each listed one)
.include $ROOT/ip/kb_vkp.spice
.include $ROOT/ip/kb_src.spice
.include $ROOT/ip/kb_startup.spice
.include $ROOT/ip/kb_pd.spice
.include $ROOT/benches/loads.spice
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

vsup vdd 0 dc {vdd}
vpd pdrv 0 dc 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: each pin's current is read by a 0 V source in its load's rail
vrs rails 0 dc {vrs0}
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
* source loads
vrr railr 0 dc {vrr0}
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
shell python3 $ROOT/kbias/probe.py $ROOT ref id comply_ref
source comply_ref.save.ngs
save all $comply_ref_save
dc vrs 0.6 3.4 0.01
wrdata comply_snk.txt v(vdd) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source comply_ref.dump.ngs
shell mv comply_ref.txt comply_ref_snk.txt
save all $comply_ref_save
dc vrr -1.4 1.3 0.01
wrdata comply_src.txt v(vdd) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source comply_ref.dump.ngs
shell mv comply_ref.txt comply_ref_src.txt
.endc
.end
