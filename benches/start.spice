kunzite-bias start: settling after a 10 us supply ramp and after a PD release, and the start-up's residual injection
* One transient: the supply ramps from 0 to VDD in 10 us with PD low (held through 1 kOhm); PD rises
* (1 ns edge) at 60 us and stays high 40 us, which discharges every bias net through kb_pd's pulls (the
* post script checks that every output is off by the end of it); PD falls (1 ns) at 100 us; the record
* ends at 160 us. benches/start.py prints ramp_us, wake_us and inject_na from the files written here.
* The conducting operating point that both finals are checked against is an .op at full supply with
* PD low. An .op of a self-biased loop may land in its dead state; the .nodeset below (a bench aid only:
* it seeds the Newton iteration and is dropped once the point has converged, it forces nothing) starts
* it near the conducting state, with nb and vkn at about one NMOS VGS above vss and pb and vkp at about
* one PMOS VSG below vdd (pfet_01v8 for pb, lvt for vkp). So a start-up that fails in the transient still
* meets a conducting operating point, and the post script prints no figure.
* The start-up's injectors (MIN: nfet, d = pb, s = vss; MIP: pfet, d = nb, s = vdd) are found by their
* nets in the netlist being simulated (cells.spice) by benches/start.py, which writes the variable
* script sourced below.
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
* Gear integration: with the default trapezoidal rule, the 1 ns PD edge leaves a point-to-point ringing
* in the decoupling capacitors' currents that does not die out (a few uA on the output meters, tens of
* microseconds after the edge, at constant node voltages), which a 2% settling band would read as
* unsettled.
.option method=gear
* sink load rail: puts the sink pins near 0.9 V at tt (as benches/main.spice); source load rail 0.25 V
.param vrs0={0.9 + 1.15}
.param vrr0=0.25

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdrv 0 dc 0 pwl(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0)
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* sink loads: their rail is a source of its own that ramps with the supply; each pin's current is read by a 0 V source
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
* source loads: their rail is a source of its own at a fixed level
vrr railr 0 {vrr0}
vmr0 rr0 railr 0
xlr0 rr0 isrc0 kb_load_src
vmr1 rr1 railr 0
xlr1 rr1 isrc1 kb_load_src
vmr2 rr2 railr 0
xlr2 rr2 isrc2 kb_load_src
vmr3 rr3 railr 0
xlr3 rr3 isrc3 kb_load_src

* toward the conducting state, for the .op only (see the header)
.nodeset v(xdut.nb)=0.67 v(xdut.vkn)=0.8 v(xdut.pb)={vdd - 1.15} v(xdut.vkp)={vdd - 0.6}

.control
set num_threads=1
* find the injectors by their nets; start.vars.ngs sets $probe (their drain currents), start.json
* names the columns. (A save inside a sourced script drops device values such as @m...[id] from a
* transient, so the deck saves through a variable instead.)
shell python3 $ROOT/benches/start.py probe $ROOT
source start.vars.ngs
* conducting operating point: full supply, PD low (the sources' dc values)
op
print i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) > start.op.txt
* the ramp and the PD cycle
save i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(pd) v(xdut.nb) v(xdut.pb) $probe
tran 10n 160u
linearize
wrdata start.tran.txt i(vms0) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vmr0) i(vmr1) i(vmr2) i(vmr3) v(pd) v(xdut.nb) v(xdut.pb) $probe
.endc
.end
