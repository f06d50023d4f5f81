kunzite-bias sat: least VDS - VDSAT of the banks' output and mirror devices across the compliance range
* The comply bench's two DC sweeps (PD low through 1 kOhm, every output into its load stage): the sink
* loads' rail from 0.6 to 3.4 V, then the source loads' rail from -1.4 to 1.3 V, so that every sink pin
* passes 0.4 .. 1.4 V and every source pin 0 .. VDD - 0.4 V. At each point the deck writes |VDS| and
* |VDSAT| of every unit of MA, MB, MD (sinks) and MA_p, MB_p, MD_p (sources), each device found by its
* nets in the simulated netlist (kbias/probe.py; the extracted core renumbers devices), and the
* reference branch's current (MN1). benches/sat.py takes each device's least margin over its output's
* compliance range, interpolated at exactly the edges; it prints no figure if a sweep does not bracket
* an edge or the reference branch carries less than half its design current.
.include $ROOT/ip/kunzite_bias.spice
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
shell python3 $ROOT/kbias/probe.py $ROOT ref id sat_ref
shell python3 $ROOT/kbias/probe.py $ROOT snk_in_mb+snk_in_md+snk*_mb+snk*_md+src_in_mb+src_in_md+src*_mb+src*_md vds+vdsat sat_dev
source sat_ref.save.ngs
source sat_dev.save.ngs
save all $sat_ref_save $sat_dev_save
dc vrs 0.6 3.4 0.01
set wr_singlescale
wrdata sat_snk.txt v(vdd) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
unset wr_singlescale
source sat_ref.dump.ngs
shell mv sat_ref.txt sat_ref_snk.txt
source sat_dev.dump.ngs
shell mv sat_dev.txt sat_dev_snk.txt
save all $sat_ref_save $sat_dev_save
dc vrr -1.4 1.3 0.01
set wr_singlescale
wrdata sat_src.txt v(vdd) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
unset wr_singlescale
source sat_ref.dump.ngs
shell mv sat_ref.txt sat_ref_src.txt
source sat_dev.dump.ngs
shell mv sat_dev.txt sat_dev_src.txt
.endc
.end
