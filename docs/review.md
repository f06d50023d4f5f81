# Review table

Each finding of the design review of the plan (DR-1 to DR-9), each case of the second review
(R2-1, R2-2), each finding of the third (R3-1 to R3-7) and of the fourth (R4-1 to R4-9), then the
model's agreement and the reference loop's gain, with the test or run that answers it and its status. "CI" is `make test` as .ci/run runs it (`signoff run` on signoff/kunzite_bias.toml, all five
locked corners, and on signoff/kb_core.toml). Figures marked "CI of ef942d8" come from that .ci/run on a
clean clone (the trim at its reset code 0110), with kb_core extracted; figures marked "CI of 7bd31d1"
come from `make test` on the tree of that commit (the fourth round's wake, enables, row B and ripple
mend), kb_core extracted; figures marked ".ci/run on a1713bd" come from that run on a clean clone of
that commit with the whole macro drawn and extracted (also `signoff run` on signoff/kb_macro.toml);
figures marked ".ci/run on 47b46bb" come from .ci/run on a clean clone of that later commit,
whose circuit is a1713bd's and whose rows gave the same figures;
older figures name their run and are from the schematic. Status words: answered (the run or test exists and passes),
open (listed in signoff/pending), not built (a later part).

| finding | what it needs | answered by | status |
|---|---|---|---|
| DR-1 Overdrives scale with the reference across corners | sizing at both overdrive extremes with simulated vdsat; sat and comply at all five corners | `make size` (kbias.size, docs/sizing.md per-corner table); sat_out, sat_mirror, comply_sink, comply_src in CI | answered: sat_mirror least 60.9 mV (ff_cold), sat_out 60.9 mV, comply_sink 0.26 %, comply_src 0.61 % at the five corners (CI of ef942d8); crossings least 64.6 mV (docs/crossings.md, make crossings on ab066a4) |
| DR-2 Vk diode and cascodes in different model bins | MK, MC, MD (and MKP, MC_p, MD_p) share one finger geometry; predicted VDS(MB) agrees with simulated | ip/kb_vkn, kb_sink, kb_vkp, kb_src (one finger each); tests/test_size.py (prediction against the macro's operating point); sat_mirror in CI | answered: predicted VDS(MB) within 0.3 .. 4.5 mV (sinks 1.6 .. 3.0, sources 0.3 .. 4.5) of the macro's operating point at the five corners (docs/sizing.md, make size); tests/test_size.py at tt |
| DR-3 pfet_01v8 has high threshold | PMOS cascodes and Vkp diode on pfet_01v8_lvt; no PMOS diode under another VGS at 1.62 V | ip/kb_src, kb_vkp, kb_ref (kb_ref_pcas); main, sat, comply at ss_cold in CI | answered: main, sat, comply met at ss_cold (CI of ef942d8) |
| DR-4 The reference branch and mismatch pairs | reference branch MN1/MP1; two pairs per output; unit areas >= 70 um2 (nfet) and >= 210 um2 (pfet_01v8); devices found by nets after renumbering | ip/kb_ref (MN1, MP1); match rows (40 seeds) in CI; tests/test_measure.py (flatten on a renumbered netlist), tests/test_probe.py (MN1 alone, one unit per output) | answered: match rows 0.99 .. 1.50 % over 40 seeds at tt with kb_core extracted (CI of ef942d8); this round: match 1.00 .. 1.28 % at tt (CI of 7bd31d1) and, over the five corners, sinks at most 1.38 %, sources at most 1.55 % (docs/match.md); MN1 and its legs common-centroid in row B |
| DR-5 Line regulation and equal VDS | MP1, MN1 and MN2 cascoded; each leg at the VDS of the device it is compared with | ip/kb_ref; line and function rows at all five corners in CI | answered: line 0.58 .. 1.01 % (ss_cold), function 0.357 % (ss_cold), kb_core extracted (CI of ef942d8); MN1 a one-VGS input under its cascode, MNL1 and MN2 under the same cascode (design notes 8) |
| DR-6 Ripple at 10 MHz set by pin capacitance | sink pin <= 20 fF; NMOS gate nets decoupled to vss, PMOS to vdd | ip/kunzite_bias (10 fF pin wire), ip/kb_pd (decaps); ripple row at all five corners in CI, printing the worst output and frequency | answered: ripple 1.45 .. 2.51 % (ss_cold, sinks at 10 MHz), kb_core extracted (CI of ef942d8); each sink pin's wiring inside the core 3.99 fF, printed by the ripple bench (wire_ff); the 1 % stretch missed (stretch_ripple_1pct); this round: 1.28 .. 1.90 % (ss_cold) with 1.94 pF decaps on five nets and the enables in (CI of 7bd31d1, R4-4) |
| DR-7 Start-up settling and deadlock | start-up pulls the loop out of zero without relying on the cascode gates; decaps <= 2 pF; injection >= 2.5 uA | ip/kb_startup, kb_pd; settle_ramp, settle_wake, startup_off in CI; 1 ms ramp and brown-out in `make crossings` | answered: settle_ramp <= 0.94 us, settle_wake <= 2.01 us, startup_off <= 1.4e-3 nA at the five corners (CI of ef942d8); decaps 6 x 0.29 pF; 1 ms ramp and brown-out settled at the end of each ramp at ss_cold, ss_hot, ss_cold_res_low (make crossings, docs/crossings.md); this round: decaps 5 x 1.94 pF + 0.29 pF, the banks held until a timed release; settle_wake at most 3.46 us, settle_ramp at most 5.09 us, startup_off at most 3.1e-3 nA (CI of 7bd31d1, R4-1) |
| DR-8 Compliance benches must hit the edge voltages | sweep wide, interpolate at exactly the edges, no figure when not bracketed | benches/comply.py, sat.py (kbias.measure.interp_at, compliance_pct); tests/test_measure.py (resistor-load known answer, an unbracketed sweep fails), tests/test_comply.py | answered: tests/test_measure.py and tests/test_comply.py pass in CI |
| DR-9 Near-zero figures and unit prefixes | inject_na, float_mv, ramp_us, wake_us in as_printed, each with a known-answer test | signoff/kunzite_bias.toml (as_printed); tests/test_start.py, tests/test_pd.py | answered: known-answer tests pass in CI; startup_off and pd_float printed near zero (1.4e-3 nA, 1e-7 mV) |
| R2-1 Start rows could pass on a macro that never wakes from PD | every final current, after the ramp and after the PD release, within 2% of the corner's conducting operating point (checked nonzero), else no figure; main uses a ramp, not an operating point | benches/start.py; tests/test_start.py (a macro dead after PD gives no figure); benches/main.py (power-up transient checked against the DC curves) | fixed: benches/start.py requires every final current, after the ramp, after the PD release and after the trim code step, within 2 % of the conducting operating point at its code, itself nonzero, else no figure; tests/test_start.py (a macro dead after PD gives no figure); start rows met at the five corners (CI of ef942d8) |
| R2-2 The worst headroom case (ss, 1.62 V, -20 C, res low) was never run | run line and start there; size the reference's headroom there; keep as a row if it misses | crossings/crossings.toml corner ss_cold_res_low (`make crossings`), docs/crossings.md | answered (the case held for the plan): ss_cold_res_low is a corner of make crossings; line 0.93 %, settle_ramp 0.70 us, settle_wake 1.75 us, sat_mirror 66.6 mV there (docs/crossings.md, schematic); the reference's headroom there MN1 92 mV, MN2 76 mV, MP1 80 mV above VDSAT (docs/sizing.md, make size); kept as rows in crossings/crossings.toml |
| R3-1 Every DC sweep point falls back to gmin stepping | mend at the cause, or slow ramps checked against DC points; a count of stepping notes in each bench's run.log at tt, which must be zero | benches main, comply, sat, line, match, ripple as slow transient ramps after a power-up; ripple's and start's operating points from kbias.nodeset (a .nodeset on every node from a power-up transient); design notes 14 | answered with ramps, cause open: 0 stepping notes in every run.log at tt (signoff sim of each bench, and the CI of 2975b03); figures within 0.001 point of the DC figures (design notes 14); main at tt 8.5 s against 4 min before; scratch decks did not find the cause in the circuit; .noise on the seeded operating point converged with no stepping note (scratch run at tt, design notes 14), and no noise bench exists |
| R3-2 Files open with essays | one ruled banner a file, short label comments, a size's reason in one line; reasoning in docs/design-notes.md | every file in ip/, benches/, kbias/, layout/, tests/, Makefile and .ci/run; design notes "Choices kept out of the netlists" | answered in part: every file's head was read, and each opens with one banner; ip/ comments are labels and one-line size reasons, the longer reasoning is in docs/design-notes.md; the benches' comments were cut to labels; kbias/ and tests/ docstrings were not all re-read |
| R3-3 Split cascodes lengthen the sink pins past the ripple budget | each cascode's fingers together toward its own pin; mirror units common-centroid, joined at the midpoint; each sink pin's wiring in the core at most 5 fF, printed | layout/kb_core.tcl (cascode row, one cascode under each pin); benches/ripple.py (isnkK_wire_ff, wire_ff from the simulated netlist, kbias.measure.net_capacitance) | answered: pin wiring 3.98 .. 3.99 fF with the trim row drawn; ripple 2.51 % at ss_cold extracted against 3 % (CI of ef942d8); this round: 3.99 .. 4.00 fF with the enable cells drawn (R4-9) |
| R3-4 CI passes 30 minutes once kb_core.toml is added | R3-1 first; sparse sweeps away from the edges, dense near them; configurations side by side; CI within 60 CPU-minutes | the ramps of R3-1 (1 V/ms in the edge windows, 10 V/ms elsewhere); Makefile `test` runs the configurations side by side | answered: .ci/run on a clean clone of ef942d8, 3 min 31 s wall, 16 min 1 s user and 56 s system CPU on 8 cores (with the loop and trim benches at five corners) |
| R3-5 Trim logic on the macro's supply breaks pd_leak | no trim state in the macro; static pins through one inverter; pd at every code's worst | ip/kb_ref.spice (four pins, one inverter a bit at L 0.5 um, no register); benches/pd.spice and pd.py (four runs: codes 0 and 15, each from VDD and from 0 V; idd_na and float_mv the worst; since each bit's inverter leaks by its own level, one of the two codes leaks most); tests/test_pd.py | answered: pd_leak 1.14 nA at ff_hot, the worse of codes 0 (1.138 nA) and 15 (1.125 nA) (CI of ef942d8); the trim adds 0.03 nA at ff_hot (1.229 against 1.201 nA, pd bench on the schematic before and after the trim) |
| R3-6 Four bits cannot give both the range and 2 % | range for the 27 C spread plus three sigma of the reference's mismatch; steps at most 5 % | kbias/trimsize.py (`make trim-size`: 16 codes at 27 C at nine process and resistor combinations, 40-seed sigma, switch against unit; docs/trim-sizing.md); benches/trim.py (`make trim`, run by `make test`: successive approximation at 27 C, then the code at the corner); kbias/trim.py; tests/test_trim.py, test_trimsize.py | answered in part: largest step 4.89 %, every step the same sign at tt, ss, ff with res low, typical, high (docs/trim-sizing.md, schematic); trimmed within 1.95 % of 5 uA at 27 C at the five corners' models (trim bench, CI of ef942d8) and within 1.89 % over 10 mismatch seeds each at tt and ss_hot (signoff sim trim --samples 10, extracted), where the largest step reached 5.07 % in one seed (trim_step_mismatch in signoff/pending, design notes 30); the range covers the 27 C spread and 3 sigma (2.14 %) with -0.10 and -0.05 step of margin, not one step: open (trim_margin in signoff/pending, design notes 26) |
| R3-7 The code is volatile and a code change is a step | production procedure with non-volatile storage; settling after a code change | docs/trim-procedure.md; benches/start.spice and start.py (code 0 to 15 at 200 us, code_us within 2 % of the code-15 operating point); tests/test_start.py | answered: docs/trim-procedure.md (tester, computation, write, check, storage, boot sequence); code_us at most 1.29 us (ff_cold; 1.01 to 1.29 us at the five corners), the whole macro extracted (.ci/run on 47b46bb) |
| R4-1 Every wake overshoots 8 to 29 times | no output over 1.5 (aim 1.2) of its final value after PD falls, after a 10 us ramp and after a 200 ns PD pulse; the start-up node within 0.2 V of the rails | ip/kb_startup.spice (the cascodes lead the loop, nbs and pbs held until a timed release, a small pdn device at st); benches/start.spice and start.py (the 200 ns pulse, ramp_peak, wake_peak, pulse_peak, peak, st_mv; tests/test_start.py); rows wake_peak and startup_swing in signoff/kunzite_bias.toml | answered: peak at most 1.17 (ff_cold; 1.04 to 1.17 at the five corners, from 5.1 to 29.4 before), startup_swing at most 42.5 mV (ss_cold; 342 to 416 mV before), settle_wake at most 3.46 us and settle_ramp at most 5.09 us (ss_cold), kb_core extracted (CI of 7bd31d1) |
| R4-2 The sink loads sit on a rail above the supply | ripple and line with the load's rail on the supply; the start bench's rail following the supply; the client's headroom in the datasheet | | not built (the chip-level issue) |
| R4-3 The reference row leaves the source legs off-centre; match near its limit at the cold corners | MN1, MNL1, MNL2 common-centroid with MN2's units; match at the five corners recorded; what brings a corner over 1.5 % under | layout/kb_core.tcl row B (two sub-rows of 6/6 halves, each device point-symmetric about the centre; design notes 33, 34); `make match-corners` (docs/match.md, kbias.results --match); the sink mirror at 50.4/2.8 (design notes 35) | answered: DRC and LVS clean (signoff run signoff/kb_core.toml); with kb_core alone drawn the sinks reached at most 1.49 % and the sources 1.5 to 1.6 % at the cold corners; on the whole macro extracted, with the sources drawn common-centroid, the sinks reach at most 1.37 % and the sources 1.47 % (ss_cold) over 40 seeds at the five corners (make match-corners on ebc7c0d, docs/match.md) |
| R4-4 The ripple has an internal path | the ripple's parts printed; the path mended; goal 1.5 % at every corner | benches/ripple.spice and ripple.py (the worst sink's and source's pin and internal parts, the six bias nets' ripple; tests/test_ripple.py); ip/kb_pd.spice (1.94 pF on nb, nbs, vkn, pbs, vkp); design notes 38, 44 | answered for the path: ripple 2.51 to 1.64 % at ss_cold before the enables; with the enables 1.28 to 1.90 % (ss_cold), kb_core extracted (CI of 7bd31d1); on the whole macro extracted 1.41 to 2.00 % (ss_cold, sources at 2 MHz), the sinks at 1.55 % (.ci/run on a1713bd); the sources' part is pbs's coupling to vss-side nets (design notes 49, three attempts); the 1.5 % goal is open (ripple_goal in signoff/pending) |
| R4-5 The model's instance lines fail as written | a test that runs the README's lines; the integration chapter | | not built (the chip-level issue) |
| R4-6 Neither wake option of the first draft works | the cascode gates lead the loop, or nbs and pbs alone held and released by the start-up's turn-off and a copy of the reference current | ip/kb_startup.spice (both: MIK pulls vkp down while the start-up is on, MIP at L 8; MHN and MHP hold nbs and pbs, released by tm, a 1/15 copy of MP1 into 0.4 pF, reset while st is high or in PD); design notes 36, 37 | answered: peaks and settling as R4-1; a dead reference stays held (scratch run at tt with the injectors removed) |
| R4-7 A disabled source leaks through its lvt cascode | the off state blocks the pin or reverse-biases MD_p; measured over the pin's whole range | ip/kb_src.spice (a standard-Vt blocker XBK between MB_p and MD_p); benches/enable.spice and enable.py (the disabled pin ramped from 0 to VDD); row enable_off | answered: enable_off at most 0.112 nA (ff_cold) over 0 .. VDD, sinks and sources; enable_saved at least 99.99 % (CI of 7bd31d1); the blocker costs the sources about 5 mV of sat_mirror (56.0 mV at ss_cold) |
| R4-8 Switching one output kicks every other output by 4 to 15 % | the cascode gate's edge slowed so that the charge spreads over about 2 us; kick at most 1 %, settle at most 5 us | ip/kb_sink.spice, kb_src.spice (a ramp node current-starved from pbs and nbs drives a follower to the cascode gate; in PD the ramp node is held at its logic level); enable bench; rows enable_kick and enable_settle; design notes 39 to 45, 47 | open: enable_kick 1.02 to 2.63 % (ss_cold, isrc0 disabled; the bench switches isnk0 and isrc0, and another output switched kicks its neighbour further), enable_settle 2.42 to 7.90 us (ss_cold, a source), the whole macro extracted (.ci/run on a1713bd); the source enables first rose over the source mirror, 2.7 fF to pbs and a 3.87 % kick at tt, and were moved off it (design notes 48); in signoff/pending |
| R4-9 The top level has almost no wire to spare on the sink pins | kb_core's output edge is the macro's output edge; every pin's wiring printed on the extracted macro | benches/ripple.py (isnkK_wire_ff, isrcK_wire_ff, wire_ff read from kunzite_bias in the simulated netlist); row pin_wiring (at most 6 fF) in signoff/kunzite_bias.toml; layout/kunzite_bias.tcl (kb_core's and the source bank's pin edges are the macro's top edge) | answered: on the whole macro extracted the sinks carry 4.00 to 4.03 fF and the sources 3.64 to 3.66 fF (pin_wiring 4.03 fF, .ci/run on a1713bd) |
| model_fit: the Verilog-A model against the transistors | a model of each output's current against its voltage, the supply and the ripple, fitted per corner from CI's own block runs, within 3 % at 0.9 V; a circuit fault that moves a model figure | model bench (benches/model.py, benches/model.spice and model_pd.spice on the extracted macro (kb_core extracted before this round); kbias/fit.py; tests/test_fit.py, test_model.py, test_model_va.py); fault src_mirror_pair_swapped (one entry of the source mirror's upper interleave list given to output 2 where output 3 belongs, drawn and written alike; it replaces src_cascode_one_finger, which changed the schematic alone) | answered: err_pct 0.233 (tt), 0.463 (ss_cold), 0.141 (ff_hot), 0.143 (ss_hot), 0.286 (ff_cold) % in the CI of ef942d8, each from parameters fitted in that run at the reset code; the fault caught by model_fit; the ripple transfer from 1 kHz to 100 MHz on the model beside the transistors' in docs/sweeps.md (make sweeps); this round, on the whole macro extracted: model_fit 0.196 to 1.61 % (ss_cold) and the fault caught (.ci/run on a1713bd) |
| The reference loop's gain stays below one | the constant-gm loop's gain at the operating point at every corner, with both sides' loading kept; no row | loop bench (benches/loop.py: Tian's series and shunt probes at MPC1's drain in a copy of kb_core's schematic split at nb at run time; kbias/loopgain.py; tests/test_loopgain.py, test_loop.py); `make loop`, run by `make test` | answered on the schematic: gain at DC 0.570 (tt), 0.556 (ss_cold), 0.592 (ff_hot), 0.598 (ss_hot), 0.550 (ff_cold), largest at DC with no peaking (CI of ef942d8); within 1.2 % of gm2 / (1 + (gm2 + gmbs2) RS) / gm1 from the operating points; not run extracted, since the break lies inside the drawn cell; this round the split schematic carries the extracted macro's bias-net wiring (nb 274 fF, pbs 419 fF, benches/loop.py wire_loads): 0.550 to 0.600, no peaking (.ci/run on a1713bd) |
