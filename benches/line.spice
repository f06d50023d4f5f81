kunzite-bias line: every output's current at exactly 0.9 V on its pin, as the supply moves from 1.62 to 1.98 V
* The corner's process and temperature; the supply vsup is swept from 1.62 to 1.98 V in 60 mV steps (the
* outer sweep, 7 values, 1.80 V among them). PD is held low through 1 kOhm.
* The sink loads' rail is a bench source stacked on the supply (rails = vdd + vrs), so it carries the
* supply as on the die; the source loads' rail is referred to ground, as their NMOS input stage is.
* 1. DC sweep of vrs (inner, -0.4 .. 1.0 V in 0.1 V steps) for each supply value (outer): every sink pin
*    moves through 0.9 V (pin = vdd + vrs - VSG of the load: 0.9 V at vrs -0.2 .. 0.7 V over the corners).
* 2. DC sweep of the source loads' rail vrr (inner, -0.3 .. 0.8 V) for each supply value (outer): every
*    source pin moves through 0.9 V (pin = vrr + VGS of the load).
* The current changes by well under 1% per volt of pin near 0.9 V and the pin follows the rail one to one,
* so linear interpolation between 0.1 V steps is exact to far below the 2% row (a DC point costs about
* 0.1 s in the sign-off simulator's mode at supplies off 1.8 V: few points).
* benches/line.py interpolates each output at exactly 0.9 V per supply value, with the reference branch's
* current (MN1's drain current, MN1 found by its nets in the simulated netlist) at the same point, and
* prints no figure unless the reference branch carries more than half its design value at every point.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
* sink loads' rail above the supply: a sink pin sits about 1.15 V below its rail (pin near 0.9 V at vrs 0.25)
.param vrs0=0.25
.param vrr0=0.25

vsup vdd 0 dc {vdd}
vpd pdrv 0 pwl(0 0 1n 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: the rail follows the supply; each pin's current is read by a 0 V source in its rail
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
* source loads: rail referred to ground; each pin's current is read by a 0 V source in its rail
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
shell python3 $ROOT/kbias/probe.py $ROOT ref id line_ref
source line_ref.save.ngs
save all $line_ref_save
dc vrs -0.4 1.0 0.1 vsup 1.62 1.98 0.06
wrdata line_snk.txt v(vdd) v(isnk0) i(vms0) v(isnk1) i(vms1) v(isnk2) i(vms2) v(isnk3) i(vms3) v(isnk4) i(vms4) v(isnk5) i(vms5) v(isnk6) i(vms6) v(isnk7) i(vms7)
source line_ref.dump.ngs
shell mv line_ref.txt line_ref_snk.txt
save all $line_ref_save
dc vrr -0.3 0.8 0.1 vsup 1.62 1.98 0.06
wrdata line_src.txt v(vdd) v(isrc0) i(vmr0) v(isrc1) i(vmr1) v(isrc2) i(vmr2) v(isrc3) i(vmr3)
source line_ref.dump.ngs
shell mv line_ref.txt line_ref_src.txt
.endc
.end
