kunzite-bias pd: supply current and floating nets with PD high
* ============================================================================
* pd.spice  Power-down leakage and floating inner nets
* ============================================================================
.include $ROOT/ip/kunzite_bias.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/enables.spice

* Gear integration, because the trapezoidal rule leaves a standing ringing in
* capacitor currents after a fast edge, which would read as supply current.
.option method=gear

* load rails, starting level of the inner nets
.param vrs0={0.9 + 1.15}
.param vrr0=0.25
.param vicx=1
.param vic={vicx*vdd}

* supply on, PD high from the start
vsup vdd 0 {vdd}
vpd pdrv 0 {vdd}
rpd pdrv pd 1k
xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias

* trim pins through 1 kOhm, all low (code 0) or all high (code 15, tall = 1)
* Each bit's inverter leaks by its own level alone, so one of the two codes leaks most.
.param tall=0
vt0 td0 0 {tall*vdd}
vt1 td1 0 {tall*vdd}
vt2 td2 0 {tall*vdd}
vt3 td3 0 {tall*vdd}
rt0 td0 trim0 1k
rt1 td1 trim1 1k
rt2 td2 trim2 1k
rt3 td3 trim3 1k

* enable pins through 1 kOhm, all low (eall = 0) or all high (eall = 1)
.param eall=0
ven ed 0 {eall*vdd}
xen ed isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* pins held at 0.9 V
* The hold sets each pin and takes its load's current, so none of it flows in vdd.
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

* loads on their rails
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

.control
set num_threads=1

* inner nets, found by pd.py ($nets)
shell python3 $ROOT/benches/pd.py probe $ROOT
source pd.vars.ngs
* Every inner net starts at {vic}: without uic, the operating point at t = 0 holds each
* net at its .ic value and the transient releases it. The names follow the simulated
* netlist (extracted or schematic), so pd.py writes the .ic cards into a copy of it.
source pd_start.sp

* run 1, code 0, enables low, inner nets from VDD
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.hi.txt v(vdd) i(vsup) $nets

* run 2, code 0, enables low, inner nets from 0 V
alterparam vicx=0
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.lo.txt v(vdd) i(vsup) $nets

* run 3, code 15, enables high, inner nets from 0 V
alterparam tall=1
alterparam eall=1
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.lo15.txt v(vdd) i(vsup) $nets

* run 4, code 15, enables high, inner nets from VDD
alterparam vicx=1
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.hi15.txt v(vdd) i(vsup) $nets

* The first four runs hold the enables at the trim code's level (eall = tall); the last four
* cross them, since each enable's inverter also leaks by its own level alone.

* run 5, code 15, enables low, inner nets from VDD
alterparam eall=0
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.hi15l.txt v(vdd) i(vsup) $nets

* run 6, code 15, enables low, inner nets from 0 V
alterparam vicx=0
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.lo15l.txt v(vdd) i(vsup) $nets

* run 7, code 0, enables high, inner nets from 0 V
alterparam tall=0
alterparam eall=1
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.lo0h.txt v(vdd) i(vsup) $nets

* run 8, code 0, enables high, inner nets from VDD
alterparam vicx=1
reset
save v(vdd) i(vsup) $nets
tran 10n 20u
linearize
wrdata pd.hi0h.txt v(vdd) i(vsup) $nets
.endc
.end
