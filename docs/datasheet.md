# kunzite-bias datasheet

## 1. Description

kunzite-bias is a hard-macro bias generator on SKY130 1.8 V devices for a wearable biopotential chip
that shares its 1.8 V rail with a microcontroller. It delivers eight 5 uA sink currents and four 5 uA
source currents to the cascoded input stages of the front-end. A self-biased constant-gm reference
on res_high_po sets the current. Two wide-swing cascode banks copy it, with their cascode gates from
Vk generators sized once for the worst-case body effect, so that every output stays within 2 % of its
value from 0.4 V of the rail it sinks to (or sources from). A start-up circuit and an active-high
power-down pin complete the macro, a 4-bit trim on four static pins sets the reference resistor, and
each output has a static enable pin.

The main features are:

- eight sinks and four sources of 5 uA, within 2 % over their compliance range at every corner;
- line regulation under 1.1 % from 1.62 to 1.98 V, and supply-ripple rejection to 3 % up to 10 MHz;
- power-down to about 1.5 nA, and a wake-up within 3.8 us with no output above 1.2 times its final
  current;
- an enable pin on each output, which stops its current (a disabled pin carries at most 0.06 nA);
- a 4-bit current trim, trimmed to within 2.5 % of 5 uA at 27 C by a production procedure;
- one hard macro, drawn whole, of 204.8 x 145.9 um (29,895 um2), with a LEF abstract and every
  figure of section 4 from its extracted layout.

## 2. Pins

The macro's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the microcontroller |
| vss | ground | |
| pd | input | power-down, active high; static CMOS level |
| isnk0 .. isnk7 | output | 5 uA sinks, 0.4 to 1.4 V |
| isrc0 .. isrc3 | output | 5 uA sources, 0 V to VDD - 0.4 V |
| trim0 .. trim3 | input | trim code, trim0 the least significant bit; static CMOS levels from the always-on register, reset code 0110 |
| isnk0_en .. isnk7_en, isrc0_en .. isrc3_en | input | output enables, active high; static CMOS levels, no current; PD overrides them |

Each pin's place on the macro is given below, from the LEF abstract that `make layout` writes
(build/layout/kunzite_bias.lef; the table is printed by `python3 layout/pins.py`). The origin is the
macro's lower-left corner, the outputs are on the top edge in order and every control pin is on the
left edge. vdd and vss are metal4 straps that a metal5 power grid reaches from above; metal5 is free
over the whole macro, and the LEF obstructs metal1 to metal4.

| pin | direction | edge | layer | position (um) |
|---|---|---|---|---|
| vdd | power | strap | met4 | x 147.05 .. 149.45, y 45.08 .. 145.94 |
| vss | ground | strap | met4 | x 1.50 .. 3.90, y 33.60 .. 136.49 |
| pd | input | left | met2 | y = 37.44 |
| isnk0 | output | top | met3 | x = 16.09 |
| isnk1 | output | top | met3 | x = 30.83 |
| isnk2 | output | top | met3 | x = 45.57 |
| isnk3 | output | top | met3 | x = 60.31 |
| isnk4 | output | top | met3 | x = 99.18 |
| isnk5 | output | top | met3 | x = 113.92 |
| isnk6 | output | top | met3 | x = 128.66 |
| isnk7 | output | top | met3 | x = 143.40 |
| isrc0 | output | top | met3 | x = 156.98 |
| isrc1 | output | top | met3 | x = 165.14 |
| isrc2 | output | top | met3 | x = 192.48 |
| isrc3 | output | top | met3 | x = 200.64 |
| trim0 | input | left | met2 | y = 38.04 |
| trim1 | input | left | met2 | y = 38.64 |
| trim2 | input | left | met2 | y = 39.24 |
| trim3 | input | left | met2 | y = 39.84 |
| isnk0_en | input | left | met4 | y = 142.38 |
| isnk1_en | input | left | met4 | y = 141.69 |
| isnk2_en | input | left | met4 | y = 140.99 |
| isnk3_en | input | left | met4 | y = 139.88 |
| isnk4_en | input | left | met4 | y = 139.19 |
| isnk5_en | input | left | met4 | y = 138.49 |
| isnk6_en | input | left | met4 | y = 137.78 |
| isnk7_en | input | left | met4 | y = 137.09 |
| isrc0_en | input | left | met2 | y = 40.44 |
| isrc1_en | input | left | met2 | y = 41.04 |
| isrc2_en | input | left | met2 | y = 41.64 |
| isrc3_en | input | left | met2 | y = 42.24 |

## 3. Operating conditions

The macro meets section 4 under the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| sink output voltage | 0.4 | 0.9 | 1.4 | V |
| source output voltage | 0 | 0.9 | VDD - 0.4 | V |
| PD, trim and enable input levels | 0 | | VDD | V |
| supply ramp time | | 10 | | us |

Every output drives the cascoded input stage it is made for: a PMOS self-cascoded diode (pfet 20/2
under an lvt 20/1) on each sink and an NMOS one (nfet 8/2 under an lvt 8/1) on each source
(benches/loads.spice). The trim pins must be static while the outputs are in use; an enable may
change at any time and takes effect within 8 us (section 4.2).

## 4. Electrical characteristics

Each row of the specification, and each row that the project adds (wake_peak, pin_wiring,
startup_swing and the enable rows), is listed below with its limit, the worst figure over the five
locked corners (or over 40 mismatch seeds at tt), the corner where it falls, and the netlist it comes
from. The figures come from `make test` (the command of `.ci/run`, `signoff run
signoff/kunzite_bias.toml`) on the tree of commit a1713bd, 2026-12-26, with the trim at its reset
code 0110 and every enable high, each driven through 1 kOhm; the table is generated by `python3 -m
kbias.results build/signoff/kunzite_bias/spec/values.csv --datasheet`. The whole macro is simulated
from Magic's extraction of its layout (capacitance only); model_fit compares the Verilog-A model,
fitted in the same run, with those transistors. The README gives each row at every corner, beside the
schematic of every block.

| row | condition | limit | worst | at | status | from |
|---|---|---|---|---|---|---|
| function_tt | Worst of the twelve outputs: deviation from 5 uA at 0.9 V, after power-up | <= 5 % | 1.61 % | tt | met | the macro extracted |
| function | Worst of the twelve outputs: deviation of its ratio to the reference branch from the designed ratio, at 0.9 V | <= 3 % | 0.541 % | ss_cold | met | the macro extracted |
| absolute | Untrimmed absolute current within 25% of 5 uA at every corner | <= 25 % | 50.7 % | ss_hot | missed (stretch) | the macro extracted |
| quiescent | Supply current with PD low, the output currents excluded | <= 60 uA | 31.2 uA | tt | met | the macro extracted |
| comply_sink | Worst sink: current change from its 0.9 V value, output from 0.4 to 1.4 V (core extracted) | <= 2 % | 0.233 % | ff_cold | met | the macro extracted |
| comply_src | Worst source: current change from its 0.9 V value, output from 0 V to VDD-0.4 V (schematic) | <= 2 % | 0.684 % | ss_cold | met | the macro extracted |
| sat_out | Least VDS-VDSAT of any output device (mirror and cascode) across its compliance range | >= 0 mV | 55.8 mV | ss_cold | met | the macro extracted |
| sat_mirror | Least VDS-VDSAT of the banks' mirror devices, inputs and outputs, across the compliance range | >= 50 mV | 55.8 mV | ss_cold | met | the macro extracted |
| line | Worst output: current change as the supply moves from 1.62 to 1.98 V | <= 2 % | 1.11 % | ss_cold | met | the macro extracted |
| ripple | Worst output: change for a 50 mV supply ripple from 10 kHz to 10 MHz, as a share of its DC value | <= 3 % | 2 % | ss_cold | met | the macro extracted |
| ripple_1pct | Supply ripple moves any output by at most 1% | <= 1 % | 2 % | ss_cold | missed (stretch) | the macro extracted |
| settle_ramp | Time after the end of a 10 us supply ramp until every output stays within 2% of final | <= 10 us | 5.34 us | ss_cold | met | the macro extracted |
| settle_wake | Time after PD falls until every output stays within 2% of final | <= 10 us | 3.74 us | ss_cold | met | the macro extracted |
| startup_off | Current that the start-up circuit still injects once the outputs have settled | <= 10 nA | 0.00309 nA | ff_hot | met | the macro extracted |
| pd_leak | Supply current with PD high and every output held at 0.9 V | <= 50 nA | 1.42 nA | ff_hot | met | the macro extracted |
| pd_float | With PD high: largest difference of any internal node between runs started from opposite node states | <= 50 mV | 1e-07 mV | ss_hot | met | the macro extracted |
| match_sink0 | Sink 0: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0115 | tt, 40 seeds | met | the macro extracted |
| match_sink1 | Sink 1: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0109 | tt, 40 seeds | met | the macro extracted |
| match_sink2 | Sink 2: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0111 | tt, 40 seeds | met | the macro extracted |
| match_sink3 | Sink 3: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.00985 | tt, 40 seeds | met | the macro extracted |
| match_sink4 | Sink 4: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0115 | tt, 40 seeds | met | the macro extracted |
| match_sink5 | Sink 5: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0109 | tt, 40 seeds | met | the macro extracted |
| match_sink6 | Sink 6: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.011 | tt, 40 seeds | met | the macro extracted |
| match_sink7 | Sink 7: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0106 | tt, 40 seeds | met | the macro extracted |
| match_src0 | Source 0: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.012 | tt, 40 seeds | met | the macro extracted |
| match_src1 | Source 1: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0115 | tt, 40 seeds | met | the macro extracted |
| match_src2 | Source 2: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0116 | tt, 40 seeds | met | the macro extracted |
| match_src3 | Source 3: sigma/mean of its ratio to the reference branch | <= 0.02 | 0.0121 | tt, 40 seeds | met | the macro extracted |
| model_fit | Verilog-A model against the transistors: worst output current error at 0.9 V, over supply and ripple | <= 3 % | 1.61 % | ss_cold | met | model against the macro extracted |
| wake_peak | largest output peak over its final value after PD falls, after the supply ramp and after a 200 ns PD pulse | <= 1.5 | 1.16 | ff_cold | met | the macro extracted |
| pin_wiring | Largest wiring capacitance on an output pin inside the drawn macro (sinks and sources) | <= 6 fF | 4.03 fF | tt | met | the macro extracted |
| startup_swing | largest excursion of the start-up node below vss or above vdd over the start bench's run | <= 200 mV | 36.9 mV | ff_hot | met | the macro extracted |
| enable_off | Disabled output's pin current, sinks and sources with the pin anywhere in 0 .. VDD | <= 5 nA | 0.0572 nA | ff_cold | met | the macro extracted |
| enable_saved | Supply current saved by disabling one output, in % of its current (a sink counts its load's rail) | >= 90 % | 100 % | ff_cold | met | the macro extracted |
| enable_kick | Other outputs' peak shift while one sink or one source is disabled and enabled through 1 kOhm, 1 ns edges | <= 1 % | 2.63 % | ss_cold | missed | the macro extracted |
| enable_settle | Switched output within 2 % of its final current after its enable rises | <= 5 us | 7.9 us | ss_cold | missed | the macro extracted |

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res high), ff_hot (ff, 1.98 V,
85 C, res low), ss_hot (ss, 1.62 V, 85 C, res low) and ff_cold (ff, 1.98 V, -20 C, res high). The
two stretch rows gate nothing: the untrimmed current follows res_high_po's corners and the mobility
(section 5 trims the first at 27 C), and the 1 % ripple is set by the bias nets' coupling to the
far rail inside the macro (design notes 49). The crossings that the corners leave out (fast at low supply and hot, slow at high supply
and cold, typical transistors with low and high passives, slow and cold with low passives) were run
once outside CI and meet every row (docs/crossings.md).

The enable rows come from the enable bench, which switches isnk0 and isrc0. Another output switched
kicks its neighbour further than enable_kick gives (section 4.2).

### 4.1 Wake

After PD falls, after the supply ramps, or after a PD pulse as short as 200 ns, every output rises to
its final current. The start-up pulls the reference out of zero with its cascode gates leading the
loop, and holds the sink and source gate lines (nbs, pbs) at their power-down levels until 0.23 to
0.6 us after the reference has started, timed by a copy of the reference current into 0.4 pF. The
start bench (the macro extracted, the run of section 4) gives at most 1.16 times the final current
(ff_cold), the start-up node within 37 mV of the rails, settling within 2 % at most 3.74 us after PD
falls and 5.34 us after the end of a 10 us supply ramp (ss_cold). The ramp takes longer, since the
enables' ramp nodes start from zero with the supply.

### 4.2 Output enables

A low enable stops its output: the output's cascode gate is ramped to its rail through a follower from
a ramp node that is current-starved from the banks' own gate lines, so that the mirror device's
channel charge reaches the shared gate line slowly, and a source's midpoint is blocked by a
standard-Vt device. In PD each ramp node holds its enable's level, so an enabled output wakes with the
others. The enable bench (the macro extracted, the run of section 4) gives the figures below.

| figure | limit | worst | at |
|---|---|---|---|
| disabled pin's current, pin anywhere from 0 to VDD | at most 5 nA | 0.057 nA | ff_cold |
| supply current saved by disabling one output | at least 90 % | 99.99 % | every corner |
| other outputs' peak shift while one output switches | at most 1 % | 2.63 % (isrc0 disabled), not met; more for another output switched | ss_cold |
| settling of the switched output within 2 % | at most 5 us | 7.90 us (a source enabled), not met | ss_cold |

The kick is 1.02 % at ss_hot, 1.39 % at ff_hot and 1.51 % at tt. The figures are for isnk0 and
isrc0 switched. Switching another output, such as isrc1 or isnk3, moves its neighbour (isrc0, isnk2)
further in a spike of a few nanoseconds at the enable's edges, and misses the row by a wider margin.
A user who switches an enable while the other outputs are in use must allow for the kick. Design
notes 45 and 47 record the causes and the attempts.

### 4.3 Match at every corner

Over 40 seeds at each locked corner (`make match-corners`, docs/match.md, the whole macro extracted),
the sinks' sigma/mean of their ratio to the reference branch is at most 1.37 % (ff_cold) and the
sources' at most 1.47 % (ss_cold; 1.15 to 1.21 % at tt), against the 2 % limit, which the
specification sets at tt. A 40-seed estimate scatters by about 11 %. The reference's NMOS row and the
source mirror are common-centroid (section 7), which removes a linear gradient from the ratios; the
Monte Carlo does not see gradients.

## 5. Trim

RS is a fixed part R0 (four res_high_po 0.69 x 4.79 um) in series with four binary-weighted segments
of 8, 4, 2 and 1 units (res_high_po 2.85 x 1.95 um, 365 ohm at tt), each shunted by an nfet switch
(ten fingers of 5 x 0.15 um) that conducts while its bit is low. Each bit enters through one inverter
at L 0.5 um, and the macro holds no trim state. A set bit puts its segment in, so the current falls
as the code rises: at tt and 27 C from 6.59 uA at code 0 to 3.75 uA at code 15. The reset code 0110
is the code nearest 5 uA at tt (5.08 uA). The code is found and stored as docs/trim-procedure.md
describes.

The trim search (`make trim`, benches/trim.py) runs at 27 C and 1.8 V at each locked corner's
process and resistor models, finds the code by successive approximation with one output forced to
0.9 V, and then applies that code at the corner's own supply and temperature. The following table
gives its figures on the whole macro extracted, from the run of section 4 (`make trim`, commit a1713bd); they
agree with the previous round's on kb_core alone extracted to 0.01 point.

| corner | process, res | code | trimmed at 27 C | at the corner | worst output at the corner | largest step | smallest step | reset code at 27 C |
|---|---|---|---|---|---|---|---|---|
| tt | tt, typical | 6 | +1.61 % | +1.61 % | 1.62 % | 4.54 % | 2.84 % | +1.61 % |
| ss_cold | ss, high | 3 | -2.02 % | -14.79 % | 15.44 % | 4.44 % | 2.79 % | -13.21 % |
| ff_hot | ff, low | 12 | -0.08 % | +15.27 % | 15.30 % | 4.71 % | 2.93 % | +24.51 % |
| ss_hot | ss, low | 13 | +0.74 % | +15.94 % | 15.96 % | 4.89 % | 2.98 % | +30.54 % |
| ff_cold | ff, high | 1 | +1.83 % | -10.81 % | 10.98 % | 4.31 % | 2.74 % | -16.78 % |

At 27 C every corner trims to within 2.1 % of 5 uA, and every step between neighbouring codes moves
the current the same way, by 2.74 to 4.89 % (docs/plots/trim_codes.png). At the corner's own
temperature the trimmed current moves by the macro's temperature coefficient (about +2,660 ppm/K at
tt, docs/sweeps.md), which the trim at 27 C cannot remove: -14.8 % at ss_cold (-20 C) to +15.9 % at
ss_hot (85 C).

The trim's budgets, from `make trim-size` (docs/trim-sizing.md, schematic) and the benches, are
listed below.

| budget | limit | figure | source |
|---|---|---|---|
| every step the same sign | yes | yes, at tt, ss and ff with res low, typical and high | trim-sizing, schematic; trim bench, extracted |
| largest step | at most 5 % | 4.90 % (ss, res low, code 0 to 1); 4.86 to 5.07 % over 10 mismatch seeds at ss_hot's models in the previous round, not met in one | trim-sizing, schematic; trim bench with 10 seeds, extracted |
| trimmed at 27 C | within 2.5 % | within 2.02 % at the five corners; within 1.89 % over 10 mismatch seeds each at tt and ss_hot in the previous round | trim bench, extracted |
| range: 27 C spread and 3 sigma of the reference's mismatch (1.98 %) | one step of margin at each end | -0.01 step (ff, res high), -0.03 step (ss, res low); not met | trim-sizing, schematic |
| switch on-resistance | under a tenth of a unit | 0.071 of a unit (ss_hot) | trim-sizing, schematic |
| leakage added in power-down | at most 5 nA at ff_hot | 0.03 nA (1.229 against 1.201 nA without the trim) | pd bench at ff_hot, schematic |
| settling after a code change from 0 to 15 | (no limit) | at most 1.29 us (ff_cold) | start bench's code_us, extracted (.ci/run on 47b46bb, the circuit of section 4) |

The range misses its margin by analysis: with R0 in series with fifteen equal units, holding the
first step at 5 % leaves a range of 0.60 in ln of current, where the 27 C spread (4.09 to 6.45 uA
at the reset design) and 3 sigma of mismatch with a step at each end need 0.68 (design notes 26). A
die 3 sigma off at the worst combination still reaches 5 uA within 0.5 % at an end code.

## 6. Typical performance curves

The curves below are generated from the benches' run folders by kbias/plots.py; each caption names
the netlist that was simulated.

Output current against output voltage at the five corners, bank means (`make plots PLOT_VIEW=`,
swing bench, the whole macro extracted, reset code 0110):

![current against output voltage](plots/current_vs_output_voltage.png)

Output current against supply, isnk0 and isrc0 at 0.9 V (`make plots PLOT_VIEW=`, line bench, the
whole macro extracted):

![current against supply](plots/current_vs_supply.png)

Output current against temperature, -20 to 85 C at tt, ss and ff at 1.8 V (`make sweeps`, temp bench,
the whole macro extracted):

![current against temperature](plots/current_vs_temperature.png)

Supply ripple transfer from 1 kHz to 100 MHz, the model fitted at each locked corner with the
transistors' points beside it (`make sweeps`):

![ripple transfer](plots/ripple_transfer.png)

Output current against trim code at 27 C and 1.8 V at the five corners' process and resistor models
(`make trim`, then `python3 -m kbias.plots trim build/signoff/kunzite_bias.sim.trim/spec`, the whole
macro extracted, the trim run of section 4):

![current against trim code](plots/trim_codes.png)

## 7. Layout and area

The macro is drawn whole in Magic from the kit's device generators, each block by its own script and
the top level by layout/kunzite_bias.tcl, which places the blocks and wires them with straight straps
at fixed coordinates. Its area is 29,895 um2, 204.84 x 145.94 um (kunzite_bias.area_um2 from signoff's
LVS of signoff/kb_macro.toml, the run of section 4), against a budget of 30,000 um2. The table below
gives each block's size and its place.

| block | script | size (um) | place |
|---|---|---|---|
| kb_core (kb_ref, kb_vkn, kb_sink) | layout/kb_core.tcl | 147.75 x 99.27 | top left; the sink pins on its top edge |
| kb_src with kb_vkp's diode (cell kb_src_bank) | layout/kb_src.tcl | 54.59 x 56.74 | top right; the source pins on its top edge |
| kb_startup with its timer capacitor | layout/kb_startup.tcl | 32.09 x 16.48 | under the source bank |
| kb_pd with the six decaps | layout/kb_pd.tcl | 178.16 x 33.10 | along the bottom |

kb_core is common-centroid with dummies: the reference's NMOS row is two sub-rows of 6/6 halves, each
of MN1, MNL1, MNL2 and MN2 point-symmetric about the row's centre, the sink mirror one common-centroid
row of 50.4/2.8 units, and each sink's enable cell sits under its own cascode. The source mirror is
two sub-rows of 15/2 fingers, point-symmetric, with MA_p at the centre and a dummy at each end; each
source cascode's eight fingers sit together under its own pin; the source enables reach their cells on
metal4 from a strip at the bank's left end, off the mirror. The decaps' bottom plates lie on their
nets' own rails (nb, nbs and vkn on vss; pb, pbs and vkp on vdd). A channel of metal2 tracks between
the blocks carries the bias nets, the PD nets, the supplies and the control pins' runs; a metal1
plate on vdd lies under the PMOS gate nets' tracks.

The wiring on each output pin inside the macro is 4.00 to 4.03 fF on the sinks and 3.64 to 3.66 fF on
the sources (the ripple bench, read from the simulated netlist), against 6 fF a pin. A chip-level
route adds its own wire to these.

![kunzite_bias layout](kunzite_bias_layout.png)

The layout picture is generated from build/layout/kunzite_bias.gds and the LEF by `make layout-png`
(layout/png.py and layout/annotate.py), kb_core's below likewise.

![kb_core layout](kb_core_layout.png)

## 8. Model

The Verilog-A model (model/kunzite_bias.va, with the macro's pins in model/kunzite_bias_model.spice)
gives each output's current against its voltage, the supply and supply ripple, and the supply
current with PD low and high; an output whose enable is low carries its leakage only. Its parameters
are fitted per locked corner by the model bench in CI (model_fit at most 1.61 %, ss_cold, section 4),
and the committed sets are in model/params/. The model leaves the trim pins open: each set holds at
the reset code. It has neither the wake nor the enables' ramp. The README's section "The model" gives its equations and instance lines.

## 9. Open items

The items below stay open in signoff/pending, each with its best figure (the run of section 4).

| item | figure | why |
|---|---|---|
| absolute (stretch) | 50.7 % at ss_hot, untrimmed at the reset code | the constant-gm current goes as res_high_po and the mobility; the trim removes the 27 C part at test |
| ripple_1pct (stretch) | 2.00 % at ss_cold | the sources' internal part, pbs's coupling to vss-side nets; three attempts in design notes 49 |
| ripple_goal | 2.00 % at ss_cold against the previous round's 1.5 % | as ripple_1pct; the sinks reach 1.55 % with the drawn top level |
| enable_kick | 2.63 % at ss_cold against 1 %, for isnk0 and isrc0 switched, more for another output (section 4.2) | the starved ramp devices' switching charge and the mirror devices' channel charge (design notes 45, 47) |
| enable_settle | 7.90 us at ss_cold against 5 us | a source's ramp crosses a dead zone before its follower's window |
| trim_margin | -0.01 and -0.03 step against one step at each end | four binary-weighted bits in series with R0 (design notes 26) |
| trim_step_mismatch | 5.07 % in 1 of 10 seeds at ss_hot's models, against 5 % | one unit's own mismatch in the first step (design notes 30) |

What was not run: the loop gain on the extracted macro (the loop is broken inside the drawn macro; the
loop bench runs the schematic with the extracted bias-net wiring), the trim search over mismatch
seeds on this round's circuit, the model at the crossings, the enable bench at the crossings, the
macro in a chip-level route (its LEF is judged against its own layout only), and anything on silicon.
