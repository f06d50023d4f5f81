# Crossings

The combinations of process, supply, temperature and passives that the five locked corners leave out,
run once outside CI with `make crossings` (`signoff run crossings/crossings.toml`). The rows hold the
specification's limits; a case that misses stays as a row in crossings/crossings.toml and is recorded
here.

Run: `make crossings` on commit ab066a4 (kb_core extracted, with the trim at its reset code 0110
driven through 1 kOhm), 2026-12-25: 1 min 14 s of wall time and 7 min 49 s of user CPU on 8 cores;
verdict SIGNOFF PASS, every row met. kb_core is simulated from Magic's extraction of
build/layout/kb_core.mag (capacitance only); kb_vkp, kb_src, kb_startup and kb_pd from their
schematics. The run's own row lines call every figure "schematic"; signoff/pending,
tool_netlist_label, says why that label is not the netlist. The ramps bench's operating point,
against which it checks the final currents, still falls back to gmin or source stepping at these
corners, since it seeds only four nets; its settling figures come from its transient.

| corner | process | VDD V | T C | res, cap |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 | 85 | typical |
| ss_highv_cold | ss | 1.98 | -20 | typical |
| tt_res_low | tt | 1.8 | 27 | low |
| tt_res_high | tt | 1.8 | 27 | high |
| ss_cold_res_low | ss | 1.62 | -20 | low (the least headroom) |
| ss_cold, ss_hot | as the locked corners | | | (slow ramp and brown-out only) |

| row | limit | ff_lowv_hot | ss_highv_cold | tt_res_low | tt_res_high | ss_cold_res_low | worst |
|---|---|---|---|---|---|---|---|
| function (ratio dev, %) | <= 3 | 0.160 | 0.149 | 0.136 | 0.165 | 0.323 | 0.323 ss_cold_res_low |
| line (%) | <= 2 | 0.580 | 1.007 | 0.732 | 0.748 | 1.002 | 1.007 ss_highv_cold |
| sat_out (mV) | >= 0 | 78.1 | 64.6 | 80.8 | 69.5 | 66.8 | 64.6 ss_highv_cold |
| sat_mirror (mV) | >= 50 | 78.1 | 64.6 | 80.8 | 69.5 | 66.8 | 64.6 ss_highv_cold |
| settle_ramp (us) | <= 10 | 0.088 | 0 | 0 | 0.006 | 0.725 | 0.725 ss_cold_res_low |
| settle_wake (us) | <= 10 | 1.85 | 1.45 | 1.53 | 1.73 | 1.80 | 1.85 ff_lowv_hot |
| startup_off (nA) | <= 10 | 1.2e-3 | 6.5e-7 | 3.6e-5 | 3.8e-5 | 4.8e-7 | 1.2e-3 ff_lowv_hot |

Slow ramp and brown-out (ramps bench: a 1 ms supply ramp; a brown-out to 0.6 V for 20 us and a
re-ramp), at ss_cold, ss_hot and ss_cold_res_low: every output was within 2 % of its final value at
the end of each ramp (settle_slow_ramp 0 us, settle_reramp 0 us at all three, limit 10 us).

A settling time of 0 us means that every output was already within 2 % of its final value at the end
of the ramp; the start bench prints it only once each final current is within 2 % of the corner's
conducting operating point (second review, case 1).

## The least headroom: ss, 1.62 V, -20 C, res low

Second review, case 2. The reference's own headroom there, from `make size` (docs/sizing.md,
"Reference headroom"; schematic with the inner wire loads that kb_core has since lost, whole macro's
operating point, pins at 0.9 V, the present RS; not run again on the extracted core):
MN1 VDS 215 mV (92 mV above VDSAT), MN2 148 mV (76 mV), MP1 176 mV (80 mV). The least margin of the
reference over all ten corners is MN2's 57 mV at ff_lowv_hot. Line there 1.00 %, the start rows met
(table above).
