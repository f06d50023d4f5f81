# Review table

Each finding of the design review of the plan (DR-1 to DR-9) and each case of the second review
(R2-1, R2-2), with the test or run that answers it and its status. "CI" is `make test` as .ci/run
runs it (`signoff run signoff/kunzite_bias.toml`, all five locked corners); figures are from the
schematic unless marked otherwise. Status words: answered (the run or test exists and passes),
open (listed in signoff/pending), not built (a later part).

| finding | what it needs | answered by | status |
|---|---|---|---|
| DR-1 Overdrives scale with the reference across corners | sizing at both overdrive extremes with simulated vdsat; sat and comply at all five corners | `make size` (kbias.size, docs/sizing.md per-corner table); sat_out, sat_mirror, comply_sink, comply_src in CI | STATUS_DR1 |
| DR-2 Vk diode and cascodes in different model bins | MK, MC, MD (and MKP, MC_p, MD_p) share one finger geometry; predicted VDS(MB) agrees with simulated | ip/kb_vkn, kb_sink, kb_vkp, kb_src (one finger each); tests/test_size.py (prediction against the macro's operating point); sat_mirror in CI | STATUS_DR2 |
| DR-3 pfet_01v8 has high threshold | PMOS cascodes and Vkp diode on pfet_01v8_lvt; no PMOS diode under another VGS at 1.62 V | ip/kb_src, kb_vkp, kb_ref (kb_ref_pcas); main, sat, comply at ss_cold in CI | STATUS_DR3 |
| DR-4 The reference branch and mismatch pairs | reference branch MN1/MP1; two pairs per output; unit areas >= 70 um2 (nfet) and >= 210 um2 (pfet_01v8); devices found by nets after renumbering | ip/kb_ref (MN1, MP1); match rows (40 seeds) in CI; tests/test_measure.py (flatten on a renumbered netlist), tests/test_probe.py (MN1 alone, one unit per output) | STATUS_DR4 |
| DR-5 Line regulation and equal VDS | MP1 and MN2 cascoded; each leg at the VDS of the device it is compared with | ip/kb_ref; line and function rows at all five corners in CI | STATUS_DR5 |
| DR-6 Ripple at 10 MHz set by pin capacitance | sink pin <= 20 fF; NMOS gate nets decoupled to vss, PMOS to vdd | ip/kunzite_bias (10 fF pin wire), ip/kb_pd (decaps); ripple row at all five corners in CI, printing the worst output and frequency | STATUS_DR6 |
| DR-7 Start-up settling and deadlock | start-up pulls the loop out of zero without relying on the cascode gates; decaps <= 2 pF; injection >= 2.5 uA | ip/kb_startup, kb_pd; settle_ramp, settle_wake, startup_off in CI; 1 ms ramp and brown-out in `make crossings` | STATUS_DR7 |
| DR-8 Compliance benches must hit the edge voltages | sweep wide, interpolate at exactly the edges, no figure when not bracketed | benches/comply.py, sat.py (kbias.measure.interp_at, compliance_pct); tests/test_measure.py (resistor-load known answer, an unbracketed sweep fails), tests/test_comply.py | STATUS_DR8 |
| DR-9 Near-zero figures and unit prefixes | inject_na, float_mv, ramp_us, wake_us in as_printed, each with a known-answer test | signoff/kunzite_bias.toml (as_printed); tests/test_start.py, tests/test_pd.py | STATUS_DR9 |
| R2-1 Start rows could pass on a macro that never wakes from PD | every final current, after the ramp and after the PD release, within 2% of the corner's conducting operating point (checked nonzero), else no figure; main uses a ramp, not an operating point | benches/start.py; tests/test_start.py (a macro dead after PD gives no figure); benches/main.py (power-up transient checked against the DC curves) | STATUS_R21 |
| R2-2 The worst headroom case (ss, 1.62 V, -20 C, res low) was never run | run line and start there; size the reference's headroom there; keep as a row if it misses | crossings/crossings.toml corner ss_cold_res_low (`make crossings`), docs/crossings.md | STATUS_R22 |
