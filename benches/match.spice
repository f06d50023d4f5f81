kunzite-bias match: one mismatch sample: each output's current at 0.9 V over the reference branch's current
* One run is one fixed-seed mismatch sample (signoff sim ... match --samples 40, at tt). PD is held low
* through 1 kOhm; the supply is at its DC value.
* 1. DC sweep of the sink loads' rail offset vrs (rails = vdd + vrs, -0.1 .. 0.6 V in 50 mV steps): every
*    sink pin moves through 0.9 V; the reference branch's current (MN1's drain current, MN1 found by its
*    nets in the simulated netlist) is recorded at every point.
* 2. The same for the source loads' rail vrr (0 .. 0.5 V).
* benches/match.py interpolates each output and the reference current at the point where that pin is at
* exactly 0.9 V, and prints sinkK and srcK = I_out / I_ref; no figure unless the reference branch and every
* output carry more than half their 5 uA design value in this sample.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.param vrs0=0.25
.param vrr0=0.25

vsup vdd 0 dc {vdd}
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: the rail rides on the supply; each pin's current is read by a 0 V source in its rail
vrs rails vdd dc {vrs0}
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
* source loads: rail referred to ground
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
* device values are recorded per point only under a save made in the deck itself, before each analysis
* (kbias/probe.py)
shell python3 $ROOT/kbias/probe.py $ROOT ref id match_ref
source match_ref.save.ngs
save all $match_ref_save
dc vrs -0.1 0.6 0.05
wrdata match_snk.txt v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source match_ref.dump.ngs
shell mv match_ref.txt match_ref_snk.txt
save all $match_ref_save
dc vrr 0 0.5 0.05
wrdata match_src.txt v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source match_ref.dump.ngs
shell mv match_ref.txt match_ref_src.txt
.endc
.end
