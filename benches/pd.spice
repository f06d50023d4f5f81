kunzite-bias pd: supply current with PD high and the outputs at 0.9 V; no internal node floats with PD high
* The supply is on at VDD and PD is high (through 1 kOhm) from the start; each output pin is held at
* 0.9 V by a source of its own, with its load stage attached as on the die (the hold sets the pin; the
* load's current goes to the hold, not to vdd). Two transients of 20 us, each from an .ic state (without
* uic: the operating point at t = 0 holds each listed net at its .ic value, and the transient releases
* them): the first starts every net inside the macro at VDD, the second at 0 V (the .ic lines below,
* through the parameter vic).
* benches/pd.py prints
*   idd_na    the supply current over the last 1 us of each run, the larger of the two (nA)
*   float_mv  the largest difference of any net inside the macro between the two runs over their last
*             1 us (mV): a net that nothing holds keeps its starting state and shows up here.
* The nets are found in the netlist being simulated (cells.spice) by benches/pd.py, which writes the
* variable script sourced below; a net found there without an .ic line here starts at its PD level in
* both runs, which pd.py reads as a failed start in one of them (no figure).
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
* Gear integration, as benches/start.spice (the trapezoidal rule leaves a standing ringing in capacitor
* currents after a fast edge, which would read as supply current).
.option method=gear
.param vrs0={0.9 + 1.15}
.param vrr0=0.25
.param vic={vdd}

vsup vdd 0 {vdd}
vpd pdrv 0 {vdd}
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 kunzite_bias

* the pins, held at 0.9 V
vh0 isnk0 0 0.9
vh1 isnk1 0 0.9
vh2 isnk2 0 0.9
vh3 isnk3 0 0.9
vh4 isnk4 0 0.9
vh5 isnk5 0 0.9
vh6 isnk6 0 0.9
vh7 isnk7 0 0.9
vh8 isrc0 0 0.9
vh9 isrc1 0 0.9
vh10 isrc2 0 0.9
vh11 isrc3 0 0.9
* the loads, on their rails as in benches/main.spice
vrs rails 0 {vrs0}
xls0 rails isnk0 kb_load_sink
xls1 rails isnk1 kb_load_sink
xls2 rails isnk2 kb_load_sink
xls3 rails isnk3 kb_load_sink
xls4 rails isnk4 kb_load_sink
xls5 rails isnk5 kb_load_sink
xls6 rails isnk6 kb_load_sink
xls7 rails isnk7 kb_load_sink
vrr railr 0 {vrr0}
xlr0 railr isrc0 kb_load_src
xlr1 railr isrc1 kb_load_src
xlr2 railr isrc2 kb_load_src
xlr3 railr isrc3 kb_load_src

* every net inside the macro (schematic names), started at vic
.ic v(xdut.nb)={vic} v(xdut.nbs)={vic} v(xdut.pb)={vic} v(xdut.pbs)={vic}
.ic v(xdut.pdb)={vic} v(xdut.pdn)={vic} v(xdut.vkn)={vic} v(xdut.vkp)={vic}
.ic v(xdut.xcore.xref.l1m)={vic} v(xdut.xcore.xref.l2m)={vic} v(xdut.xcore.xref.n2d)={vic}
.ic v(xdut.xcore.xref.n2s)={vic} v(xdut.xcore.xref.p1m)={vic} v(xdut.xcore.xref.rs1)={vic}
.ic v(xdut.xcore.xref.n1d)={vic} v(xdut.xcore.xref.l1n)={vic}
.ic v(xdut.xcore.xref.rs2)={vic} v(xdut.xcore.xref.rs3)={vic} v(xdut.xcore.xsnk.xa)={vic}
.ic v(xdut.xcore.xsnk.xo0.mid)={vic} v(xdut.xcore.xsnk.xo1.mid)={vic} v(xdut.xcore.xsnk.xo2.mid)={vic}
.ic v(xdut.xcore.xsnk.xo3.mid)={vic} v(xdut.xcore.xsnk.xo4.mid)={vic} v(xdut.xcore.xsnk.xo5.mid)={vic}
.ic v(xdut.xcore.xsnk.xo6.mid)={vic} v(xdut.xcore.xsnk.xo7.mid)={vic}
.ic v(xdut.xsrc.xa)={vic} v(xdut.xsrc.xo0.mid)={vic} v(xdut.xsrc.xo1.mid)={vic}
.ic v(xdut.xsrc.xo2.mid)={vic} v(xdut.xsrc.xo3.mid)={vic}
.ic v(xdut.xstart.pu1)={vic} v(xdut.xstart.pu2)={vic} v(xdut.xstart.st)={vic} v(xdut.xstart.stb)={vic}

.control
set num_threads=1
* the macro's nets, found by benches/pd.py: pd.vars.ngs sets $nets, pd.json names them
shell python3 $ROOT/benches/pd.py probe $ROOT
source pd.vars.ngs
* run 1: every net inside the macro starts at VDD
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.hi.txt v(vdd) i(vsup) $nets
* run 2: every net inside the macro starts at 0 V
alterparam vic=0
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.lo.txt v(vdd) i(vsup) $nets
.endc
.end
