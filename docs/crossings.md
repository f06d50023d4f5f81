# Crossings

The combinations of process, supply, temperature and passives that the five locked corners leave out,
run once outside CI with `make crossings` (`signoff run crossings/crossings.toml`). The rows hold the
specification's limits; a case that misses stays as a row in crossings/crossings.toml and is recorded
here.

Run: `make crossings` on commit 21bcc54 (the whole macro drawn and simulated from Magic's extraction
of build/layout/kunzite_bias.mag, capacitance only; the trim at its reset code 0110 and every enable
high, each through 1 kOhm), 2026-12-26: 2 min 41 s of wall time and 17 min 6 s of user CPU on 8
cores; verdict SIGNOFF PASS, every row met. values.csv calls the netlist "configured": the macro with
its layout, as the configuration lists it.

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
| function (ratio dev, %) | <= 3 | 0.167 | 0.145 | 0.166 | 0.157 | 0.570 | 0.570 ss_cold_res_low |
| line (%) | <= 2 | 0.622 | 1.12 | 0.813 | 0.811 | 1.14 | 1.14 ss_cold_res_low |
| sat_out (mV) | >= 0 | 78.2 | 60.5 | 80.0 | 69.7 | 58.8 | 58.8 ss_cold_res_low |
| sat_mirror (mV) | >= 50 | 78.2 | 60.5 | 80.0 | 69.7 | 58.8 | 58.8 ss_cold_res_low |
| settle_ramp (us) | <= 10 | 3.37 | 2.96 | 2.47 | 3.92 | 3.84 | 3.92 tt_res_high |
| settle_wake (us) | <= 10 | 2.39 | 2.61 | 1.99 | 2.95 | 2.66 | 2.95 tt_res_high |
| startup_off (nA) | <= 10 | 2.6e-03 | 1.5e-06 | 7.8e-05 | 8.4e-05 | 1.0e-06 | 2.6e-03 ff_lowv_hot |

Slow ramp and brown-out (ramps bench: a 1 ms supply ramp; a brown-out to 0.6 V for 20 us and a
re-ramp), at ss_cold, ss_hot, ss_cold_res_low: settle_slow_ramp 0, 0, 0 us and settle_reramp 1.38, 0, 0.447 us (limit 10 us).

A settling time of 0 us means that every output was already within 2 % of its final value at the end
of the ramp; the start bench prints it only once each final current is within 2 % of the corner's
conducting operating point (second review, case 1).

## The least headroom: ss, 1.62 V, -20 C, res low

Second review, case 2. The reference's own headroom there, from `make size` (docs/sizing.md,
"Reference headroom"; schematic with the inner wire loads that kb_core has since lost, whole macro's
operating point, pins at 0.9 V, the present RS; not run again on the extracted core):
MN1 VDS 215 mV (92 mV above VDSAT), MN2 148 mV (76 mV), MP1 176 mV (80 mV). The least margin of the
reference over all ten corners is MN2's 57 mV at ff_lowv_hot. Line there 1.14 % (make crossings on 21bcc54, the macro extracted), the start rows met
(table above).
