# Design notes: failures met along the way

Each entry: what failed, its cause, its fix, and the run that showed it (schematic unless it says
otherwise). Runs are `signoff sim signoff/kunzite_bias.toml BENCH --corner CORNER` unless named.

## 1. DC sweeps of the main bench ran on an unpowered macro
- **Failed:** the first main bench's `.dc` sweeps of the load rails gave every output at about 0 A at
  tt, while the power-up transient showed 5 uA.
- **Cause:** the supply source carried only `pwl(0 0 10u {vdd})`; ngspice takes a PWL source's value
  at t = 0 (0 V) for `.op` and `.dc`, so the DC analyses ran with the supply at 0 V.
- **Fix:** every ramped source carries its DC value as well (`dc {vdd} pwl(...)`, the load rails the
  same). benches/main.py now also refuses figures unless each output's transient current lies within
  2% of its DC curve at the same pin voltage, so a DC analysis of a dead or unpowered macro gives no
  figure (tests/test_main.py).

## 2. The reference current missed 5 uA at tt after the banks were resized
- **Failed:** main at tt gave 4.75 uA on every output (dev_pct 4.74 %, close to the 5 % of function_tt)
  after kbias.size resized the cascodes (MN2's cascode went from 8 fingers W/L 1/2 to 9 fingers 1/1).
- **Cause:** MN2's VDS moved with its cascode's VGS, and at L 6 um the kit's nfet has enough output
  conductance (about 0.03/V) that the loop's current moves with it; RS had been set by simulation for
  the earlier cascode. The strong-inversion equation (RS = Vov1 / (2 I), about 15 kOhm) only starts the
  choice: MN1/MN2 run in moderate inversion.
- **Fix:** RS re-set by simulation at tt: 4 segments of res_high_po W 0.69 um, L 5.8 um to 5.6 um; main
  at tt then gives 4.97 uA (dev_pct 0.66 %). kbias.size reads the reference current from simulation at
  each corner, so the sizing follows RS.

## 3. The macro did not start at ss_cold
- **Failed:** main at ss_cold: every output at 0.38 uA after the 10 us supply ramp (the bench printed
  no figure: "the macro did not start"). A DC operating point there sat at I_ref 0.2 uA with the
  start-up injector passing 0.17 uA.
- **Cause:** the first start-up had one injector from pb to nb, so pb could not fall below nb plus
  the injector's VDS. At ss_cold (pfet_01v8 |Vt| about 1.15 V, VDD 1.62 V) the PMOS diode needs pb near
  0.44 V while nb sat at 0.55 V: the injector starved, the PMOS legs gave vkn no current, MN2's cascode
  stayed off, and the sense on nb balanced the weak pull-up on the injection alone (the deadlock
  through the cascode gates).
- **Fix:** two injectors, each from its own rail: MIN (nfet W/L 1/8) pulls pb to vss, MIP (pfet W/L
  1/2) pushes nb from vdd; 7 to 26 uA and 6 to 18 uA over the corners with the loop off, under 1.5 pA
  once settled. main then starts at all five corners.

## 4. A sense on nb turned the start-up off too early
- **Failed:** with the two injectors and the sense still on nb, the wake after PD took about 7 us at tt.
- **Cause:** MIP's own current lifts nb, so the sense switched both injectors off while pb was still
  high and vkn at zero; the PMOS side then rose on its own, slowly.
- **Fix:** the sense MS is one MK finger on vkn: that leg conducts only once pb is down and nb is up,
  and no injector forces it alone. The weak pull-up is three pfet_01v8 W/L 1/20 in series (0.35 uA at
  tt). wake_us is 1.3 to 1.9 us over the five corners (start bench, schematic).

## 5. Power-down leaked 2.4 uA at ff_hot
- **Failed:** pd at ff_hot: supply current 2.4 uA with PD high (limit 50 nA).
- **Cause:** the PMOS cascode midpoints (kb_ref's p1m, l1m, l2m and the source outputs' midpoints) were
  pulled to vdd in PD, which left the full supply across the pfet_01v8_lvt cascodes at VSG = 0; each
  lvt finger leaks about 75 nA at ff_hot.
- **Fix:** those midpoints are pulled to vss by NMOS switches on pdn, so the lvt cascodes have no VSD;
  the path from vdd is then a pfet_01v8 unit's leakage. The source bank's input midpoint stays pulled
  to vdd (its cascode then has pbs = vdd on both ends). pd at ff_hot: 0.74 nA.

## 6. Benches: the 1 ns PD edge rang in the transient
- **Failed:** the first start and pd decks read outputs as never settled and the PD supply current as
  1 to 2 uA.
- **Cause:** with ngspice's default (trapezoidal) integration, the 1 ns PD edge left a few uA of
  numerical ringing in the decoupling capacitors' currents that never died out.
- **Fix:** the start and pd decks use Gear integration (`.options method=gear`).

## 7. Device values from a sourced `save` were one point, not a sweep
- **Failed:** the first line bench gave a reference current equal at every supply value; main's
  ratio_dev_pct used the same kind of value.
- **Cause:** a `save` of device values (@m...[id]) made inside a sourced ngspice script does not
  record them point by point for an analysis run after the script returns; the dump then writes the
  value of the last point on every row.
- **Fix:** kbias/probe.py's save script only sets a variable with the vector list; each deck saves
  `save all $PREFIX_save` itself before each analysis. benches/line.py refuses a reference current
  that is equal at every supply value.

## 8. Line regulation missed 2 %
- **Failed:** line at tt 2.97 %, ff_hot 2.19 %, ss_hot 2.48 % (the sources worst; the sinks 1.0 to
  1.4 %), with the first reference.
- **Cause:** the reference itself moved 1.42 % over 1.62 to 1.98 V: MP1 sat 57 mV above saturation
  under an lvt L 0.5 cascode that let its VSD move 12 mV, and MN2 sat 15 mV above saturation; and the
  uncascoded NMOS leg into pbs (pbs = VDD - VSG(MA_p) follows the supply) added about 1.3 % on the
  sources. DR-5 had budgeted that leg at about 1 %.
- **Fix:** every device of the reference whose VDS would follow the supply sits under a cascode, and
  each leg at the VDS of the device it copies (ip/kb_ref.spice): MN1 became a one-VGS input under its
  own cascode (gate vkn), as the sink bank's MA; MNL1 (the leg into pbs) and MN2 sit under the same
  cascode; the NMOS cascodes are 18 fingers of W 4 L 1, which leave MN1 and MN2 at least 57 mV above
  saturation at the corners and crossings (scratch op of the schematic), and the PMOS cascodes 7
  fingers of lvt W 8 (MP1 at least 78 mV; entry 13). Line at tt 0.54 % with the wider PMOS cascodes that entry 13
  undid, and 0.96 % at ss_cold with the present ones (signoff sim line, schematic); every corner in
  the README's results table.

## 9. Ripple missed 3 % at ff_cold with the first start-up
- **Failed:** ripple at ff_cold: 8.55 % on the sources, worst at 10 kHz.
- **Cause:** the first start-up's pull-up (pfet W/L 0.42/20, 0.63 to 0.87 uA at 1.98 V) out-pulled its
  sense, so the start-up never turned off: its injector kept 78 nA flowing into nb and the reference
  followed the supply.
- **Fix:** the start-up of entry 4 (sense on vkn, a weaker pull-up); ripple at ff_cold 1.75 % (signoff sim ripple,
  schematic, with the first reference); every corner with the present reference in the README's
  results table.

## 10. The first bank sizes were chosen at 0.9 V, not at the compliance edge
- **Failed:** kbias.size's first cut checked the mirror devices' margin with the pins at 0.9 V, while
  DR-1 and sat_mirror judge it across the compliance range. No row missed (sat measured 57.4 mV at
  ff_cold, MB, schematic), but the step did not size what the row judges: at 9 (sink) and 7 (source)
  cascode fingers it predicted 59 and 57 mV at the edge.
- **Cause:** the margin falls toward the compliance edge (0.4 V for sinks, VDD - 0.4 V for sources),
  where the output cascode's VDS is least; the first cut evaluated it at the nominal pin voltage.
- **Fix:** kbias.size sizes with the pins at the compliance edges: sink cascodes 10 fingers, source
  cascodes 8; sat_mirror at ff_cold 61.6 mV, ss_cold 58.8 mV (sat bench, schematic, before the
  reference change of entry 8).

## 11. The sizing step read an old copy of the top level
- **Failed:** kbias.size's operating point of the macro without start-up failed to run after kb_src's
  ports changed.
- **Cause:** kbias.size carried a hand-typed copy of the top level, with kb_src's old ports.
- **Fix:** kbias.size builds the macro without start-up from ip/kunzite_bias.spice itself, less its
  kb_startup instance, and reads the injection from both injectors.

## 12. Very wide reference cascodes slowed every DC sweep
- **Failed:** with kb_ref's NMOS cascodes as 9 fingers of W 8 (or its PMOS cascodes as 28 fingers of
  W 2), every DC point of the benches' sweeps fell back to true gmin stepping in the simulator's hs
  mode, several times slower (scratch runs of the line bench at tt).
- **Cause:** not found; the same total widths as fewer, wider fingers (NMOS 9 fingers of W 4 twice,
  PMOS 7 fingers of W 8 twice) converge directly.
- **Fix:** those finger choices (ip/kb_ref.spice, kb_ref_ncas and kb_ref_pcas).

## 13. Wide reference cascodes carried supply ripple into the sink bank's input
- **Failed:** after the line fix of entry 8, with each PMOS cascode of kb_ref as 14 fingers of lvt
  W 8 (W 112), ripple at ss_cold rose to 2.97 % against the 3 % row, and at tt from 1.30 to 2.29 %
  (.ci/run on a clean clone of dbee63e, schematic), worst on the sinks at 10 MHz.
- **Cause:** each PMOS cascode's drain junction (to its n-well at vdd) and its gate-drain overlap (to
  vkp, decoupled to vdd) couple the supply into the node it drives; into nbs (the sinks' mirror gate,
  about 4 pF of gate) that gave 0.75 mV of ripple at 10 MHz against 0.21 mV with the banks' 8-finger
  W 2 cascode (scratch AC of the schematic at tt), and the sinks' current ripple rose from 67 to 115 nA.
- **Fix:** each PMOS cascode one kb_ref_pcas (7 fingers of W 8, W 56): nbs 0.47 mV, sink ripple 85 nA
  at tt (scratch AC); ripple at ss_cold 2.26 %, line at ss_cold 0.96 % (signoff sim, schematic).

## 14. Every DC sweep point fell back to gmin stepping
- **Failed:** main at tt logged 200 'Dynamic gmin stepping failed' notes for its 202 DC points, and
  its two DC sweeps took most of its 4 minutes; comply and sat, at 552 points each, took longer.
- **Cause:** Newton does not converge within its iteration limit at any DC sweep point, even from a
  1 mV step, once MN1 is a cascoded one-VGS input and MP1 is cascoded, both meeting at nb. Scratch
  decks of the schematic at tt place it there: kb_ref with kb_vkn and kb_vkp alone fails 9 of 13
  solutions; with MPC1's gate on an ideal source at vkp's voltage it fails 2; the sparse and KLU
  solvers, itl1 and itl2 up to 300, reltol 1e-5 to 1e-2, abstol up to 1e-9 and vntol changes all
  fail likewise. The loop is not near singular (1 nA injected into nb moves the sinks by 1.3 nA).
  Circuit variants that converged in small decks (MP1 and the PMOS legs uncascoded; MN1 a plain
  diode) still fell back at most points in the benches, so the cause was not found in the circuit.
  An operating point converges at once from .nodeset values at its solution, and a transient
  converges at every step.
- **Fix:** the benches sweep by slow transient ramps of a load rail or the supply after a power-up
  transient, which are quasi-static where Newton stalls, since each time step starts from the last
  solution. The rails move at 1 V/ms across the windows where the pins pass the edge voltages at
  every corner and at 10 V/ms elsewhere (Gear, at most 5 us a step); a pin's 20 fF at 1 V/ms carries
  20 pA, 4 ppm of 5 uA, and the error is linear in the rate (a scratch comply run at 0.5 V/ms landed
  halfway between the DC and 1 V/ms figures). The operating points that the ripple bench's AC analysis
  and the start bench need come from a copy of the netlist with a .nodeset on every node, written by
  kbias.nodeset from a power-up transient (ngspice's wrnodev); that op converges at once. Transients
  start unpowered (uic), since every source is 0 at t = 0. The circuit is unchanged. At tt every
  bench's run.log now holds no gmin or source stepping note (it held 100 to 2,180), every figure moved
  by less than 0.001 point (main dev_pct 0.2456 to 0.2460, comply sink_pct 0.1919 to 0.1917, line
  0.6940 to 0.6934, sat and ripple to the fourth digit, match to the third), and the benches take 5 to
  17 s a corner where main took 4 minutes and comply and sat 11 minutes (signoff sim, schematic, tt and
  ss_cold). The cause in the circuit is still open. .noise works on the seeded operating point: a
  scratch run in the ripple bench's run folder at tt (its seeded deck, kb_core extracted; .noise of
  v(isnk0) against vsup, 10 Hz to 1 MHz) converged with no stepping note, and res_high_po's segments
  show thermal noise there. No noise bench exists yet.

## Choices kept out of the netlists
- **kb_ref's cascodes.** Every reference device whose VDS would follow the supply is cascoded, and
  each leg sits at the VDS of the device it copies (entry 8). MN1 is a one-VGS input under MNC1, so
  it sits at VDS = VGS(MK) - VGS(MNC1); MNL1 and MN2 share that cascode. MP1 and the PMOS legs share
  one lvt cascode on vkp. The NMOS leg into vkp (MNL2) stays uncascoded: with a cascode on vkn, vkp
  would need vkn while vkn needs vkp, a hold at zero; its current only biases MKP, and a cascoded MNL2
  changed the line figure by 0.01 %.
- **Power-down pulls.** kb_ref's PMOS cascode midpoints, and the source outputs' midpoints, go to vss
  in PD, not to vdd, because an lvt cascode at VSG = 0 with the supply across it leaks about 75 nA a
  finger at ff_hot (entry 5).
- **Start-up.** Two injectors, each from its own rail (MIN pulls pb down, MIP pushes nb up), lift
  both sides of the loop, so the cascode gates follow the legs up. The sense MS, one MK finger on vkn,
  copies the vkn leg, which conducts only once pb is down and nb is up. While the legs are off, MPU
  holds st at vdd and both injectors are on; once the vkn leg carries more than MPU's current, st
  falls and both injectors sit at VGS = 0 (entries 3 and 4).
- **Vk generators.** VDS(MB) = VGS(MK) - VGS(MD), with MD's threshold raised by the body effect.
  MK is one finger of the very finger that MC and MD are made of (nfet W 1 L 1), so the threshold term
  is zero at every corner; kbias.size sets MK's 1:10 density ratio with the largest body-effect
  factor over the corners (docs/sizing.md). MKP is the PMOS image (lvt W 2 L 0.5, 1:8).

## 15. The first drawn core failed DRC where device rings were shared
- **Failed:** the first layout/kb_core.tcl matched the schematic in LVS but did not pass DRC.
- **Cause:** neighbouring devices shared their generators' guard rings, and the shared rings' contacts
  clashed; the PMOS row's devices each carried an n-well of their own.
- **Fix:** every device keeps its own tie ring, 0.7 um from the next, tied to its rail along the
  metal1 sides; one n-well covers the PMOS row; the reference's PD pull-downs sit in a row of their
  own. `signoff run signoff/kb_core.toml`: DRC clean (KLayout and Magic), LVS a match, 11053 um2.

## 16. The pd bench could not start the extracted core's nets
- **Failed:** with kb_core's layout key in kunzite_bias.toml, pd gave no figure at any corner
  ('.ic syntax error' on v(xdut.xcore.xref.l1m)).
- **Cause:** the deck started each inner net from hand-written .ic cards named as in the schematic;
  Magic's netlist names them otherwise (xref_l1m), so the cards named nets that do not exist.
- **Fix:** benches/pd.py writes the .ic cards from the nets it finds in the simulated netlist into a
  copy of the run's deck (pd_start.sp), which the deck sources; pd_leak 1.11 nA and pd_float 1e-7 mV
  at ff_hot and tt on the extracted core (signoff run of kunzite_bias.toml).

## 17. The first planted circuit fault broke the bench instead of the row
- **Failed:** MKP sized at the source cascodes' own current density, planted for sat_mirror, was not
  counted as caught: at ss_cold the sat bench printed no figure (the macro did not conduct) where the
  faults check needs a figure that misses.
- **Cause:** vkp also biases the reference's PMOS cascodes, so the wide MKP raised vkp until MP1 left
  saturation and the loop stalled at the coldest corner.
- **Fix:** the fault moved to the source bank alone: its cascode with 4 fingers of the Vkp finger
  instead of 8 (tests/faults/src_cascode_four_fingers.patch), which leaves the reference alone and
  drops sat_mirror to 27 to 45 mV at four corners (signoff sim sat on the patched copy, schematic).
  With the macro drawn it became MKP at two fingers, drawn and written alike (note 48): sat_mirror
  12 to 32 mV on MB_p at the five corners, the sinks untouched (the faults run of make test).

## 18. The first model fit missed 3 % on the sources' ripple
- **Failed:** the first model bench gave err_pct 11.8 % at tt; the DC part was 0.02 %, and the
  sources' model ripple rose to three times the transistors' toward 100 MHz (signoff sim model, tt).
- **Cause:** the source module put its pin capacitance between out and vdd, while the fit had read
  it from a run that moves the pins with the supply still, which cannot tell vdd from vss. On the
  model the capacitance carried jwC times the supply ripple into the pin.
- **Fix:** cpin sits from out to vss in both modules, and whatever the supply couples into the pins
  is left to the ripple sections, fitted on the supply run. err_pct 0.22 % at tt, 0.45 % at ss_cold.

## 19. The model stopped at the first time point of a power-up
- **Failed:** the model's fixture, which starts unpowered (uic), stopped with 'Timestep too small' at
  t = 0 on every corner.
- **Cause:** the source's knee is normalised at the headroom V(vdd) - 0.9 V, which is negative while
  the supply is off; its softened value underflowed to zero and the ratio became a division by zero.
- **Fix:** the knee is written as v / (v^n + vknee^n)^(1/n), which stays finite at v = 0, and the
  reference headroom is held above vknee by a smooth floor that leaves it exact above 1.2 V of supply.

## 20. The model's low-frequency ripple sat under the transistors' at ss_cold
- **Failed:** at 1 kHz the model's ripple read 0.10 % where the transistors gave 0.12 % at ss_cold,
  worst of the sinks (make sweeps' ripple plot, first run); err_pct still 0.45 %.
- **Cause:** the line term was a straight line through the currents at 1.62, 1.80 and 1.98 V, whose
  slope at 1.62 V falls short of the curve's, and a ripple is that local slope.
- **Fix:** a curvature term (kline2), fitted through the three supplies; the DC error fell from
  0.039 % to 0.0006 % and the low-frequency points agree within 6 % of their value
  (docs/sweeps.md, section 2).

## 21. The model fixture's rail trim failed at ss_cold
- **Failed:** no figure at ss_cold ('sweep x is not strictly monotonic' in the trim step).
- **Cause:** the fixture ramps the load rails far enough to reach each knee, and at the ends of the
  ramp the pins stop at a rail, so the pin voltage repeats there.
- **Fix:** benches/model.py reads the rail for 0.9 V only where the pin lies within 0.2 V of it.

## 22. The output conductance read the knee's bend
- **Failed:** the fit's known-answer test gave gout 0.0035 /V for 0.003 /V.
- **Cause:** at 0.5 V, the bottom of the flat window, the knee still bends the curve by about 0.05 %,
  which a straight-line fit takes for conductance.
- **Fix:** kbias.fit fits gout and the knee in turn, four times, each on the curves divided by the
  other's estimate; the test holds 5 %.

## 23. A temperature set in .control reached the power-up transient only
- **Failed:** the first temperature sweep's operating points all read the 27 C currents.
- **Cause:** `option temp=T` in the control block set the power-up transient's temperature, but the
  seeded copy of the netlist that the operating point runs on was parsed again at the header's `.temp 27`.
- **Fix:** benches/temp.py writes `.temp T` into the deck after the header's include; a point whose
  log shows an analysis at another temperature fails. The reference current moves 4.37, 5.00,
  5.74 uA at -20, 27, 85 C (tt, make sweeps).

## 24. signoff run skipped the loop bench
- **Failed:** the reference loop-gain bench, which has no row, printed nothing in `signoff run`; its
  log said that benches no row uses are not run.
- **Cause:** sign-off runs the benches that its rows read.
- **Fix:** `make loop` runs it with `signoff sim` at the five corners, and `make test` depends on it,
  so CI fails if it cannot run.

## 25. The first trim network stepped 5.4 % at the top of the range
- **Failed:** with R0 four 0.69 x 4.73 segments and a unit of 2.85 x 2.3 (400 ohm), the step from
  code 0 to code 1 read 5.42 % at ss with res low and 5.30 % at tt with res low, against 5 %
  (operating points at 27 C, schematic, the sizing script's first run).
- **Cause:** the current goes as RS^-S, and S is not one number. It is 1.38 at tt with RS scaled by 1.25,
  but 1.56 near code 0 at ss with res low, where the reference runs at its largest overdrive.
- **Fix:** the unit became 2.85 x 1.95 (365 ohm), so the step is 4.89 % there (docs/trim-sizing.md,
  `make trim-size`).

## 26. Four binary-weighted bits leave no step of margin at either end
- **Failed:** the budget asks that the 16 codes cover the 27 C spread of tt, ss and ff with res low,
  typical and high, plus three sigma of the reference's mismatch, with one step of margin at each
  end, and that no step exceed 5 %. The best design gives margins of -0.10 step (ff, res high, a
  die 3 sigma low, at code 0) and -0.05 step (ss, res low, 3 sigma high, at code 15), with the
  largest step at 4.89 % (docs/trim-sizing.md).
- **Cause:** the untrimmed current at 27 C runs from 4.09 to 6.45 uA, a ratio of 1.576, and 3 sigma
  of the reference's mismatch (2.14 % sigma over 40 seeds, transistors only) widens it to 1.79.
  With R0 in series with 15 equal units the steps shrink as RS grows: if the first step is held at
  5 %, the whole range is S ln(1 + 15 r) with (1 + r)^S = 1.05, 0.596 in ln of current at S = 1.38
  and 0.629 at S = 2, whereas the spread with a step at each end needs ln 1.79 + 2 ln 1.05 = 0.68.
  Equal steps of 5 % in ln would give 15 ln 1.05 = 0.73, so the loss is the linear segment law,
  not the number of codes.
- **Attempts:** (1) a unit of 400 ohm, centred: margins above one step at both ends but a 5.42 % step
  (note 25); (2) a unit of 365 ohm with R0 at 4.75 um: step 4.92 %, margins +0.01 and -0.16 step,
  and the reset code at a tie (note 27); (3) R0 at 4.77 um, the same unit: step 4.89 %, margins
  -0.10 and -0.05 step. In (3), a die 3 sigma off on the worst combination sits at an end code
  within 0.5 % of 5 uA (a tenth of a step beyond it), so it still trims; what is missing is the
  step held in reserve beyond 3 sigma.
- **Kept:** the 5 % step and monotonicity, which set the trimmed accuracy, are met; the margin stays
  in signoff/pending as trim_margin with these figures. A reference nearer weak inversion would fit
  the budget: at S = 1 the first step of 5 % leaves ln 1.75 = 0.56, and the resistor spread, no
  longer multiplied by S, with 3 sigma and a step each end needs about 0.51; that is a new reference,
  not a trim change.

## 27. The code nearest 5 uA at tt was a tie
- **Failed:** with R0 at 4.75 um the reset code was to be 0111, but at tt code 6 gave 5.087 uA and
  code 7 4.901 uA, 0.24 % of 5 uA apart in distance; extraction moves the current by about that.
- **Cause:** R0 was centred for the margins alone.
- **Fix:** R0 at 4.77 um balances the two margins and puts code 6 at 5.066 uA and code 7 at 4.882 uA,
  so the reset code is 0110 with room either way. kbias.trimsize holds it and a test checks that
  benches/trim.spice drives the same code.

## 28. The compliance bench's ramps do not draw whole curves
- **Failed:** the datasheet's current-against-output-voltage plot from the comply bench's data
  stopped 55 to 75 mV short of VDD on the sources at the ff corners, with 2.6 to 5.2 uA still flowing,
  and crossed the sinks' knee below 0.15 V at one point every 50 mV.
- **Cause:** the comply ramps are set for the 2 % window: the source rail stops at 1.3 V and the sink
  knee is crossed at 10 V/ms.
- **Fix:** a swing bench (benches/swing.spice, part of `make plots` through sweeps/sweeps.toml) ramps
  both load rails at 1 V/ms over the whole range; the comply bench is unchanged.

## 29. The README's main command failed in a fresh clone
- **Failed:** `make main` in a clean clone gave no figure: 'there is no file build/layout/kb_core.mag'.
- **Cause:** the main and sim targets called `signoff sim` on a configuration whose kb_core is its
  drawn layout, and nothing built the layout first (CI built it through `make test`).
- **Fix:** main, sim and trim depend on the layout target.

## 30. With mismatch the first trim step passed 5 %
- **Failed:** over 10 mismatch seeds at ss_hot's process and resistor models (kb_core extracted,
  `signoff sim ... trim --samples 10`), the largest step between neighbouring codes ran from 4.86 to
  5.07 %, against at most 5 %; at tt 4.51 to 4.70 %.
- **Cause:** the step from code 0 to 1 is one unit over R0 and the switches, so one unit's own mismatch
  (res_high_po 2.85 x 1.95 um) moves it by about 0.07 points at 4.89 % nominal.
- **Kept:** the trimmed current stayed within 1.89 % of 5 uA at 27 C in all 20 seeds. A unit of
  1.90 um would hold 5 % at 3 sigma, but it shortens the range by about a quarter of a step at each
  end, where the margin is already short (note 26); the step stays in signoff/pending as
  trim_step_mismatch.

## 31. A trim code change stalled the seeded operating point
- **Failed:** in the first trim bench, after a power-up at the reset code, an `op` on the seeded copy of
  the netlist fell back to gmin stepping at every other code, and a transient-started operating point
  settled on the zero-current state (tt, schematic).
- **Cause:** the seed holds the trim pins, their drivers and the switch gates at the reset code's logic
  levels; Newton starts from those levels, each inverter flips as the seed is released, and the
  cascoded reference loop stalls as in note 14.
- **Fix:** kbias.nodeset leaves a list of nodes free, and the trim bench frees the four trim pins,
  their drivers and the four switch gates (found by net in the simulated netlist). Every point then
  converges with no stepping note at the five corners, and the search's points agree with the code
  table's within 0.05 %, which the bench checks.

## 32. The trim switches failed DRC at the generator's finger pitch
- **Failed:** the first drawn trim row failed DRC at the ten-finger switches, while LVS matched.
- **Cause:** the kit's generator spaces fingers at L + 0.29 um but never under 0.48 um, and the
  placement script assumed L + 0.29 um, which at L 0.15 um is 0.44 um.
- **Fix:** layout/kb_core.tcl takes the generator's pitch. At L 0.15 um the gate contacts alternate
  between the fingers' two ends, so each switch gate has a metal1 bar at both ends joined by a metal3
  line, and the inverter sources are strapped to their rings in local interconnect, since extra ring
  contacts broke the ring corners' spacing.

## 33. Halves of another width moved the reference current
- **Failed:** with MN1, MNL1 and MNL2 split into 6/6 halves for the common-centroid row B and MN2's four
  units left at 12/6, the main bench at tt (kb_core extracted) read 5.24 uA at the reset code, against
  5.07 uA before: function_tt 4.77 % against its 5 % limit.
- **Cause:** the constant-gm current rests on MN1 and MN2 being the same device at a 1:4 ratio; the
  kit's nfet at W 6 um and at W 12 um differ in threshold, so the ratio no longer set the current alone.
- **Fix:** MN2 became eight 6/6 halves, the geometry of MN1's, and row B two sub-rows of seven halves
  with a dummy at each end, each device's halves point-symmetric about the centre (MN1's stacked at the
  centre column, MNL1's beside them, MNL2's and MN2's outward). The current at tt read 5.10 uA, and
  code 0111 came nearer 5 uA (-1.68 %) than the reset code 0110 (+2.03 %, trim bench at tt); R0 went
  from L 4.77 to 4.79 um, which put 0110 at +1.62 % at 27 C and kept it the nearest code.

## 34. A resistor length off the half grid broke LVS, DRC clean
- **Failed:** R0 at L 4.785 um drew DRC-clean but failed LVS: four nets of row B merged or opened.
- **Cause:** the runs on R0's heads are placed at half its length from the centre, 2.3925 um, which is
  off Magic's 5 nm grid; vias and their pads rounded to different sides.
- **Fix:** L 4.79 um, whose half lies on the grid.

## 35. Match passed 1.5 % at the cold corners
- **Failed:** match over 40 seeds at the five corners (`make match-corners`, kb_core extracted with the
  common-centroid row B) gave sinks 1.25 to 1.89 % and sources 1.22 to 1.49 % at ss_cold and ff_cold,
  against 1.06 to 1.60 % at tt: sink 2 at 1.89 % (ff_cold) sits within the 40-seed scatter (about
  11 %) of the 2 % limit.
- **Cause:** the overdrives fall to about 0.7 of tt's at the cold corners, so gm/I and with it each
  pair's Vt mismatch weigh more. Scratch runs at ff_cold on the schematic (40 seeds, one change each)
  sorted the pairs: MA and MB at twice the area took the sinks from 1.53 .. 1.86 % to 1.20 .. 1.47 %;
  MP1 and the PMOS legs at twice the area gave 1.45 .. 1.72 % only; for the sources MA_p and MB_p at
  twice the area gave 1.17 .. 1.42 % (from 1.41 .. 1.72 %), and MN1, MNL1 and MN2 at twice the area
  1.22 .. 1.54 %. The layout's gradients do not enter the Monte Carlo, so row B's new order does not
  show here.
- **Fix:** MA and MB at 50.4/2.8 (141 um2, W/L 18 as before): sinks at most 1.49 % (ff_cold) at the
  five corners; kb_core grows to 13,545 um2. The source mirror at twice the area would bring the
  sources (1.48 to 1.60 % at the cold corners after the change) under 1.5 %, at the cost of twice the
  gate capacitance on pbs, which the wake slews after PD.
- **Tried again with the enables in:** MA_p and MB_p at 168/2.8 (470 um2) on the final circuit gave,
  at ss_cold and ff_cold on the schematic, ripple 1.68 % (from 1.90 % extracted), settle_wake 4.47 us
  (from 3.46 us) and sat_mirror 56.5 mV, but enable_kick 4.61 % at ss_cold and 3.74 % at ff_cold (from
  2.82 and 2.15 %): each source's disable returns twice the channel charge to pbs. Not kept while the
  enables kick; the sources stay at 1.45 to 1.55 % at the cold corners (docs/match.md) and in
  signoff/pending as match_cold_sources.

## 36. Holding the banks alone left a 1.4 overshoot
- **Failed:** with nbs and pbs held in their PD state and released by a timer on the old start-up, the
  sinks still peaked at 1.40 times their final current after PD fell (tt, scratch deck), and at 1.47
  once the vkp pull-down was added with the nb push-up still at L 2.
- **Cause:** the timer charged from a copy of the reference current during the loop's own overshoot:
  at the start-up's turn-off pb sat at 0.45 V, so the copy ran at about 15 times its final current and
  the banks were released about 0.1 us later, while the reference still carried 1.3 to 1.6 times its
  final current.
- **Fix:** the cascodes lead the loop. MIK (W 1 L 8, gate st) pulls vkp down while the start-up is on,
  so the PMOS cascodes conduct from the start and vkn rises with pb, and MIP went from L 2 to L 8
  (1.5 to 4.3 uA), so nb peaks at 0.90 V against 0.67 V final. The timer (MT, a 1/15 copy of MP1 into
  0.4 pF, reset while st is high and in PD) then times a settled current and releases the banks 0.23 to
  0.6 us after the start-up turns off. A dead reference keeps st high and is never released (scratch
  run at tt with the injectors removed). Start bench, kb_core extracted, before and after (ramp / wake
  / 200 ns pulse peak over final): tt 7.40 / 15.8 / 16.0 to 1.02 / 1.02 / 1.02; ff_cold 9.14 / 29.2 /
  29.4 to 1.02 / 1.01 / 1.01; every corner at most 1.07.

## 37. A long device beside the start-up node drove it below vss
- **Failed:** st swung to -0.35 V after each PD release. Moving the pdn-gated device of the pull-up
  stack to the vdd end still left -0.21 to -0.30 V, and with a small device at st the swing moved to
  the stack's inner nodes (-0.47 to -0.55 V), which then needed their own PD pull-downs.
- **Cause:** whichever long (L 20) device sits next to st forms its channel at the wake and draws part
  of that charge from its drain, st (about 100 fF), whether its gate is pdn or vss.
- **Fix:** the pdn-gated device is a W 0.42 L 4 PMOS at st, with the two L 20 devices above it on vss
  gates, so their nodes sit at vdd in PD with no extra device. st stays within 3 mV of the rails at
  every corner (start bench, st_mv); the pull-up current rose to 0.25 to 0.75 uA (+0.1 uA quiescent).

## 38. The ripple had an internal path through the bias nets
- **Failed:** ripple 2.51 % at ss_cold (kb_core extracted): the part driven by the pin's own voltage
  was 1.80 % and the internal part 1.38 %; 1.6 % was already there at 1 to 2 MHz, where the pin part
  is 0.3 %.
- **Cause:** each bias net carries the far rail's junctions and wiring against its own capacitance.
  The PMOS cascodes' drains and the wiring put vdd onto nb, nbs and vkn, the NMOS cascodes' drains and
  the wire estimates put vss onto pb, pbs and vkp, and the reference loop (gain 0.56) amplifies the
  nb and pb part. vkn, with about 1.3 pF of its own, carried 4 mV at 10 MHz.
- **Attempts** (ss_cold, scratch AC runs on the bench's deck): each net held quiet in turn with 1 uF
  (pb quiet took the sinks at 1 MHz from 1.33 to 0.42 %, vkn quiet at 10 MHz from 2.41 to 1.51 %);
  one decap at a time at 1.94 pF (vkn alone 1.85 %); a decap moved to the far rail (every one worse,
  vkn to vdd 5.88 %); the cascodes' drain junctions removed (2.57 % and 2.01 %, part of the path only);
  the wire estimates on pb, pbs and vkp moved to vdd (2.42 %, a routing rule for the top level, not
  kept); combinations (all six at 1.94 pF 1.74 / 1.43 % sinks / sources; the kept set 1.64 / 1.43 %).
- **Fix:** 1.94 pF MIM (31 x 31 um) on nb, nbs, vkn, pbs and vkp, each to its own rail; pb keeps
  0.29 pF, since more raises the sinks at 10 MHz. Ripple 0.97 to 1.66 % at the five corners before
  the enables. The ripple bench prints the worst sink's and source's parts (the pin part from the
  pin's own admittance in a second AC run with the ripple on the load rails only) and the six bias
  nets' ripple, as diagnostics without rows.
- **Left:** at the cold corners the sinks' pin part alone is about 1.6 %, set by the 10 fF top-level
  pin estimate, the core's 4 fF and MD's drain; a scratch run with 5 fF of top-level wire gave 1.31 %.
  The 1.5 % goal waits for the drawn top level (ripple_goal in signoff/pending).

## 39. The first starved ramps ran ten times too fast
- **Failed:** the first enable ramps, current-starved devices W 0.5 L 0.5 with their gates on pbs and
  nbs, swung the cascode gate in about 0.1 us, and the other outputs moved by 2 to 8 %.
- **Cause:** at short L such a device carries far more than the ratio to the L 2 mirror predicts.
- **Fix:** L 2 to 4 and a 200 fF ramp capacitor (nfet W 5 L 5) on each ramp node.

## 40. The follower's load kicked a disabled source by 4 %
- **Failed:** disabling a source moved the others by -4 %.
- **Cause:** its follower load XGU (W 1 L 0.5) pulled g up by 84 mV within nanoseconds while the
  follower was still on.
- **Fix:** XGU at W 0.42 L 2.

## 41. The source's ramp node carried the supply ripple
- **Failed:** with the enables in, the ripple rose to 2.35 % on the sinks and 2.03 % on the sources at
  tt (schematic).
- **Cause:** rp had its ramp capacitor and wire load to vdd while held low only by the weak starved
  XRD, so it carried the supply ripple into nbs (through XRD's channel) and into the blocker.
- **Fix:** capacitor and wire load of rp to vss, and an lvt follower: 1.95 / 1.92 %.

## 42. A disabled output's load does not set its pin
- **Failed:** sweeping the load rail left a disabled sink's pin at 0.28 V and a source's at 1.49 V, so
  the off current over the pin's range could not be read, and a load rail at 0 V forward-biased the
  load's n-well.
- **Cause:** a load that carries no current does not set the pin.
- **Fix:** the enable bench ramps the pin itself, with the load's rail following it.

## 43. The enable ramp after PD pushed the wake past 10 us
- **Failed:** with the enables merged, settle_wake read 10.36 us at ss_cold against its 10 us limit
  (5.82 us at tt), on the schematic.
- **Cause:** in PD every ramp node was pulled to its off level, so after the banks' release each
  enabled output's ramp still had to charge at 0.2 to 0.4 V/us, starved from pbs and nbs, which the
  release itself holds until then.
- **Fix:** in PD each ramp node is held at its own logic level instead: a sink's r through an nfet
  pass from ena (a threshold below vdd when enabled, which the lvt follower still passes), a source's
  rp through an nfet and pfet pair from enb. An enabled output's cascode gate then follows vkn (vkp)
  at the wake. settle_wake 3.41 us at ss_cold. The supply ramp still waits for the ramp node (settle_ramp
  4.81 us at ss_cold), since PD is low through it.

## 44. The sink follower left the cascode gate loose at 1.62 V
- **Failed:** the sinks' ripple at ss_cold rose from 1.60 % to 1.96 % with the enables (schematic), and
  the effective pin capacitance from 17 to 22 fF there, while tt hardly moved.
- **Cause:** the follower XPS (nfet W 0.42 L 0.5), fully on, still had little overdrive at 1.62 V with
  its source at vkn, so its on-resistance left the cascode gate g free to follow the pin through MD's
  gate-drain capacitance at 10 MHz. A 35 fF decap on g gave 1.70 %.
- **Fix:** XPS on nfet_01v8_lvt: 1.58 % on the sinks at ss_cold, effective pin capacitance 17.0 fF.

## 45. Every enable edge kicks the other outputs
- **Failed:** enable_kick 0.88 to 2.82 % at the five corners against 1 % (worst a source disabled at
  ss_cold), and enable_settle 7.71 us for a source at ss_cold against 5 us (schematic).
- **Cause:** the starved devices switch at their sources, which sit on the logic node, so their
  overlap and channel charge land on nbs and pbs within 1 to 15 ns of each 1 ns edge (0.8 to 1.4 % at
  tt); the source's ramp crosses a dead zone below the follower's window before it acts.
- **Kept open:** enable_kick and enable_settle in signoff/pending with their figures.

## 46. Drawing the enables in kb_core
- **Failed:** LVS first found vkn short of two nfet gates; then check_runs found 56 metal3 clashes
  between each cell's r and g columns with XGD lengthened; then Magic's DRC failed via1 enclosure at 32
  places with XRD at W 0.5; and the core's planted fault no longer applied.
- **Cause:** with the vkn line across row F gone, the MC-to-MK gate run ended 0.25 um short of the vkn
  spine's pad; g's column sat midway between XGD and XPS and moved toward r's; the line pitch and the
  nbs gate rows were computed from one device's width; the fault patch was written against the 9/2
  mirror fingers.
- **Fix:** the run reaches MK's strip 1; g is kept at least 0.75 um from r; the pitch comes from the
  tallest line device and each gate row from its own device; the patch was refreshed against the
  12.6/2.8 fingers (LVS catches it). Each enable size is one variable of layout/kb_core.tcl.

## 47. Attempts on the enables' kick and settling
Scratch runs on the schematic after note 44, one change at a time, against enable_kick (1 %) and
enable_settle (5 us); none is in the product.
- **Source ramp capacitor to vdd** (the nfet W 5 L 5 with its gate on vdd and source and drain on
  rp, so that it is large where the source's window lies, 1.0 to 1.3 V below VDD): the source's
  disable kick at ss_cold 2.82 to 1.17 %, its settling 7.71 to 5.81 us; but at power-up rp rises with
  vdd through it and the weak XRD must pull it back, so settle_ramp went from 4.81 to 6.62 us at
  ss_cold and the ripple from 1.74 to 1.81 %. Not kept: it trades a locked row's margin for two rows
  that still miss.
- **Source ramp capacitor as a pfet to vdd:** ss_cold 1.49 % and 3.7 us, but at ff_cold the window
  sits at the capacitance's edge and rp rose 0.9 to 1.5 V in 0.5 us: 3.22 % and 2.04 %.
- **Half nfet, half pfet capacitor, XRU at L 8:** settling 5.7 us at ss_cold, the disable kick 1.67 %,
  since XRU's doubled channel charge doubled the logic edge's kick.
- **Opposite-phase dummies on the source** (a pfet on pbs and an nfet on nbs with source and drain on
  the enable pin): the disable edge's kick fell from 0.98 to 0.41 % at ss_cold, but the enable edge
  flipped to -0.40 %, because XRD is saturated on that edge (about two thirds of its channel charge)
  while the dummy carries all of its own. Sizing them needs the two edges counted apart.
- **Sink turn-on:** the kick is MB's channel charge returning to nbs as the midpoint rises from 0 to
  VDSAT (nbs up 0.8 mV over 2.0 to 2.6 us at ss_cold); it scales with the ramp rate: XRU at L 6 took
  ff_cold from 2.26 to 1.46 % but the sink's settling from 2.0 to 3.1 us, and 1 % would need about
  L 9, which puts ss_hot's settling past 5 us. With W and L alone the ratio of the ramp's dead zone
  to its window is fixed, so the sink needs another topology (a ramp that starts at the window).

## 48. Drawing the whole macro
The macro is one hard macro of 204.84 x 145.94 um (29,895 um2, kunzite_bias.area_um2 from signoff's
LVS of kb_macro.toml): kb_core at the top left, whose sink pins are the macro's top edge, the source
bank (kb_src with kb_vkp's diode, one cell kb_src_bank) at the top right with its pins on the same
edge, kb_startup under the bank, kb_pd's decaps along the bottom, and a channel of 19 metal2 tracks
between them (layout/kunzite_bias.tcl). The failures met on the way, each from an extraction or a run
of the drawn macro:
- **Source kick tripled.** The enable bench on the extracted macro gave a source kick of 3.87 % at tt
  (1.18 % on the schematic), a spike within 1 ns of the enable edge on the other sources. Cause: each
  source enable rose on metal3 across the whole source mirror, over the pbs gate poly, 2.0 to 2.7 fF
  to pbs, and 0.2 fF to the far output's MB_p drain (extraction of kb_src_bank alone). Fix: the four
  enables run on metal4 from their cells to a strip at the bank's left end and down it on metal3
  beside the mirror, behind a vdd shield column: 0.11 to 0.16 fF to pbs; the bank grew from 52.05 to
  54.59 um. The kick went back to 1.51 % at tt and 2.63 % at ss_cold (enable_kick stays open, 45, 47).
  Moving the bank's enables apart from its bias nets in the top level's channel came first and did not
  move the kick (3.85 to 3.87 %).
- **Probes lost the source bank.** The ripple bench stopped on "no device found for src0_mb": Magic
  lists a finger's drain and source either way, and kbias.probe looked for MB_p with its source on
  vdd and drain on the midpoint, and for one blocker device where the drawing has four fingers. Fix:
  kbias.measure.find matches drain and source in either order and marks a device found the other way
  round (flip); a group's summed current turns a flipped unit's sign; the blocker may be fingers
  (tests/test_measure.py, test_probe.py on a flat copy of the macro with every other finger turned).
- **kb_core's script deleted the other blocks.** layout/kb_core.tcl removed every kb_*.mag in
  build/layout before drawing; each block's script now deletes only its own device cells.
- **Pins and stubs too close.** The sink enables' metal3 pins at 0.7 um pitch and the channel's
  control pins at 0.6 um broke metal3 spacing (KLayout m3.2, Magic met3.2), and two stubs of one net
  0.5 um apart (kb_pd's vkp under kb_core's) left a 0.1 um notch. Fix: the sink enables' pins are
  metal4 and the channel's are metal2, each at its track; kb_pd's offset is chosen so that no stub of
  it comes within 1 um of a stub from above.
- **The loop bench left the extraction unread.** signoff refuses a command bench that never reads
  $SIGNOFF_NETLIST. The loop is broken inside the drawn macro, so the bench stays on the schematic and
  now takes each bias net's wiring capacitance from the extracted macro (nb 273 fF, pbs 427 fF at tt,
  most of it Magic's plate-to-plate capacitance of the decaps) onto the split netlist.
- **The source faults could not be drawn.** The two source faults changed ip/kb_src.spice alone,
  which the extracted macro no longer simulates. They are now slips drawn in both views: the Vk diode
  MKP as two fingers (sat_mirror), and one entry of the upper mirror row's interleave list typed as
  output 2 where output 3 belongs (model_fit); both mirror rows' lists are written out for that.

## 49. Ripple on the extracted macro, and the 1 % attempts
The ripple row holds on the drawn macro at 1.41 to 2.00 % (ss_cold worst, sources at 10 MHz; signoff
run of kunzite_bias.toml), against 1.28 to 1.90 % with kb_core alone drawn. The sinks gained: their
pins carry 4.03 fF in all instead of 4 fF plus the 10 fF estimate, and at tt they fell from 1.54 to
1.27 %. The sources lost: 1.28 % at tt on the schematic, 1.66 % extracted. Scratch runs on the
extracted netlist of the tt run, with capacitors removed or added one group at a time:
- pbs's coupling to everything but vdd removed: the sources 1.66 to 1.23 %; pbs to vss alone (23.5
  fF, of which 14.7 fF inside kb_core and the bank and the rest the channel track over the
  substrate): 1.66 to 1.44 %.
- **Attempt 1, kept:** a metal1 plate on vdd under the channel's vkp, pbs and pb tracks up to the vdd
  rail, so that they couple to their own rail and not to the substrate: 1.666 to 1.653 % at tt, 1.999
  to 1.986 % at ss_cold.
- **Attempt 2, not kept:** the source ramp capacitor XCR as a pfet to vdd, so that the blocker's gate
  follows vdd: on the schematic the sources went from 1.28 to 1.35 % at tt and 1.72 % at ss_cold.
- **Attempt 3, not kept:** the decaps doubled (an ideal 2 pF added to the extracted netlist): pbs
  alone took the sources to 1.41 %; nb and nbs the sinks from 1.27 to 1.12 %. Each 1.94 pF of
  cap_mim_m3_1 takes about 1,100 um2 with its margins, and the macro has 105 um2 left under 0.03 mm2.
The 1 % stretch row and the 1.5 % goal stay open: the schematic alone gives 1.28 % (sources) at tt,
so they need less internal coupling of pbs and vkp than this topology has, not only less wiring.
