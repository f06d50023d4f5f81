# Review table

Each finding of the design review of the plan (DR-1 to DR-9) and each case of the second review
(R2-1, R2-2), with the test or run that answers it and its status. "CI" is `make test` as .ci/run
runs it (`signoff run signoff/kunzite_bias.toml`, all five locked corners); figures are from the
schematic unless marked otherwise. Status words: answered (the run or test exists and passes),
open (listed in signoff/pending), not built (a later part).

| finding | what it needs | answered by | status |
|---|---|---|---|
| DR-1 Overdrives scale with the reference across corners | sizing at both overdrive extremes with simulated vdsat; sat and comply at all five corners | `make size` (kbias.size, docs/sizing.md per-corner table); sat_out, sat_mirror, comply_sink, comply_src in CI | answered: sat_mirror least 60.6 mV (ff_cold), sat_out 60.6 mV, comply_sink 0.26 %, comply_src 0.61 % at the five corners (.ci/run of ffa3670, schematic); crossings least 64.4 mV (docs/crossings.md) |
| DR-2 Vk diode and cascodes in different model bins | MK, MC, MD (and MKP, MC_p, MD_p) share one finger geometry; predicted VDS(MB) agrees with simulated | ip/kb_vkn, kb_sink, kb_vkp, kb_src (one finger each); tests/test_size.py (prediction against the macro's operating point); sat_mirror in CI | answered: predicted VDS(MB) within 0.3 .. 4.5 mV (sinks 1.6 .. 3.0, sources 0.3 .. 4.5) of the macro's operating point at the five corners (docs/sizing.md, make size); tests/test_size.py at tt |
| DR-3 pfet_01v8 has high threshold | PMOS cascodes and Vkp diode on pfet_01v8_lvt; no PMOS diode under another VGS at 1.62 V | ip/kb_src, kb_vkp, kb_ref (kb_ref_pcas); main, sat, comply at ss_cold in CI | answered: main, sat, comply met at ss_cold (.ci/run of ffa3670, schematic) |
| DR-4 The reference branch and mismatch pairs | reference branch MN1/MP1; two pairs per output; unit areas >= 70 um2 (nfet) and >= 210 um2 (pfet_01v8); devices found by nets after renumbering | ip/kb_ref (MN1, MP1); match rows (40 seeds) in CI; tests/test_measure.py (flatten on a renumbered netlist), tests/test_probe.py (MN1 alone, one unit per output) | answered on the schematic: match rows 1.17 .. 1.49 % over 40 seeds at tt (.ci/run of ffa3670, schematic); sinks on the extracted core are open (extracted_rows in signoff/pending) |
| DR-5 Line regulation and equal VDS | MP1, MN1 and MN2 cascoded; each leg at the VDS of the device it is compared with | ip/kb_ref; line and function rows at all five corners in CI | answered on the schematic: line 0.52 .. 0.96 % (ss_cold), function 0.36 % (ss_cold) (.ci/run of ffa3670, schematic); MN1 is now a one-VGS input under its cascode and MNL1 and MN2 share that cascode (design notes 8); extracted line open (extracted_rows) |
| DR-6 Ripple at 10 MHz set by pin capacitance | sink pin <= 20 fF; NMOS gate nets decoupled to vss, PMOS to vdd | ip/kunzite_bias (10 fF pin wire), ip/kb_pd (decaps); ripple row at all five corners in CI, printing the worst output and frequency | answered on the schematic: ripple 1.24 .. 2.25 % (ss_cold, sinks at 10 MHz) (.ci/run of ffa3670, schematic), effective sink pin capacitance read by the bench 21.6 .. 22.0 fF, which counts the bias nodes' own ripple as well as the pin (10 fF wire); extracted ripple open (extracted_rows); the 1 % stretch missed (stretch_ripple_1pct) |
| DR-7 Start-up settling and deadlock | start-up pulls the loop out of zero without relying on the cascode gates; decaps <= 2 pF; injection >= 2.5 uA | ip/kb_startup, kb_pd; settle_ramp, settle_wake, startup_off in CI; 1 ms ramp and brown-out in `make crossings` | answered: settle_ramp <= 0.91 us, settle_wake <= 1.96 us, startup_off <= 1.4e-3 nA at the five corners (.ci/run of ffa3670, schematic); decaps 6 x 0.29 pF; 1 ms ramp and brown-out settled at the end of each ramp at ss_cold, ss_hot, ss_cold_res_low (make crossings, docs/crossings.md) |
| DR-8 Compliance benches must hit the edge voltages | sweep wide, interpolate at exactly the edges, no figure when not bracketed | benches/comply.py, sat.py (kbias.measure.interp_at, compliance_pct); tests/test_measure.py (resistor-load known answer, an unbracketed sweep fails), tests/test_comply.py | answered: tests/test_measure.py and tests/test_comply.py pass in CI |
| DR-9 Near-zero figures and unit prefixes | inject_na, float_mv, ramp_us, wake_us in as_printed, each with a known-answer test | signoff/kunzite_bias.toml (as_printed); tests/test_start.py, tests/test_pd.py | answered: known-answer tests pass in CI; startup_off and pd_float printed near zero (1.4e-3 nA, 1e-7 mV) |
| R2-1 Start rows could pass on a macro that never wakes from PD | every final current, after the ramp and after the PD release, within 2% of the corner's conducting operating point (checked nonzero), else no figure; main uses a ramp, not an operating point | benches/start.py; tests/test_start.py (a macro dead after PD gives no figure); benches/main.py (power-up transient checked against the DC curves) | fixed: benches/start.py requires every final current, after the ramp and after the PD release, within 2 % of the conducting operating point, itself nonzero, else no figure; tests/test_start.py (a macro dead after PD gives no figure); start rows met at the five corners (.ci/run of ffa3670) |
| R2-2 The worst headroom case (ss, 1.62 V, -20 C, res low) was never run | run line and start there; size the reference's headroom there; keep as a row if it misses | crossings/crossings.toml corner ss_cold_res_low (`make crossings`), docs/crossings.md | answered (the case held for the plan): ss_cold_res_low is a corner of make crossings; line 0.93 %, settle_ramp 0.70 us, settle_wake 1.75 us, sat_mirror 66.6 mV there (docs/crossings.md, schematic); the reference's headroom there MN1 92 mV, MN2 76 mV, MP1 80 mV above VDSAT (docs/sizing.md, make size); kept as rows in crossings/crossings.toml |
