# kunzite-bias

kunzite-bias is a hard-macro bias generator on SKY130 1.8 V devices for a wearable biopotential chip
that shares its 1.8 V rail with a microcontroller. It delivers eight 5 uA sink currents and four 5 uA
source currents, each within 2% of its value down to 0.4 V of output compliance, from 1.62 to 1.98 V
and -20 to 85 C. A self-biased constant-gm (beta-multiplier) reference on res_high_po feeds two
high-precision wide-swing cascode banks whose cascode gates come from body-effect-corrected Vk
generators; a start-up circuit and a power-down pin (PD, active high) complete it.

## Block diagram

```
 vdd ──┬───────────────┬────────────────────────────────┬─────────────────────────┐
       │               │  kb_core                       │                         │
 pd ─► kb_pd           │  ┌──────────────────────────┐  │   kb_vkp ── vkp ──┐     │
  PD buffer (pdn, pdb),│  │ kb_ref: beta multiplier  │──┼── pbs ──────────► kb_src ──► isrc0..3
  pull switches,       │  │  MN1 (reference branch)  │  │                         │
  MIM decaps on        │  │  MN2 = 4 units + RS,     │  │                         │
  nb pb nbs vkn pbs vkp│  │  MP1/MP2, cascoded       │  │                         │
       │               │  │  legs -> nbs vkn pbs vkp │  │                         │
 kb_startup ── nb, pb ─┤  ├──────────────────────────┤  │                         │
  lifts the loop out   │  │ kb_vkn: MK -> vkn        │  │                         │
  of zero, then off    │  ├──────────────────────────┤  │                         │
       │               │  │ kb_sink: MA/MC, MB/MD x8 │──┼──► isnk0..7             │
       │               │  └──────────────────────────┘  │                         │
 vss ──┴───────────────┴────────────────────────────────┴─────────────────────────┘
```

One block a file in `ip/` (hand-written SPICE, each size's reason beside the device): `kunzite_bias`
(top: vdd vss pd isnk0..isnk7 isrc0..isrc3), `kb_core` (kb_ref + kb_vkn + kb_sink, the part to be
drawn), `kb_ref`, `kb_vkn`, `kb_sink`, `kb_vkp`, `kb_src`, `kb_startup`, `kb_pd`.

## Results

Figures from `.ci/run` (`make test`: `signoff run signoff/kunzite_bias.toml`, all five locked corners)
on a clean clone of commit ffa3670, 2026-12-25: 1081 s (18 min) on 8 cores by .ci/run's own count,
verdict SIGNOFF OPEN (every failing item is in `signoff/pending`). The run before it, on a clean clone
of a034095 with an empty HOME (17 min 45 s), gave the same figures for every row, to the last digit.
Every figure is from the **schematic** (no layout is drawn yet, so nothing here is extracted, and the model is not built); the specification
judges comply_sink, line, ripple and match_sink0..7 on the extracted core, which is still pending.
Corners: tt (1.8 V, 27 C); ss_cold (1.62 V, -20 C, res high); ff_hot (1.98 V, 85 C, res low); ss_hot
(1.62 V, 85 C, res low); ff_cold (1.98 V, -20 C, res high). Match rows: sigma/mean of each output's
ratio to the reference branch over 40 fixed seeds at tt. Stretch rows gate nothing. The table is
generated from that run's figures by `python3 -m kbias.results build/signoff/kunzite_bias/spec/values.csv`.

| row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | worst (corner) | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 5 % | 0.246 |  |  |  |  | 0.246 (tt) | met |
| function | <= 3 % | 0.152 | 0.357 | 0.132 | 0.135 | 0.184 | 0.357 (ss_cold) | met |
| absolute | <= 25 % | 0.246 | 25.5 | 41.7 | 48.6 | 28 | 48.6 (ss_hot) | missed (stretch) |
| quiescent | <= 60 uA | 30.7 |  |  |  |  | 30.7 (tt) | met |
| comply_sink | <= 2 % | 0.192 | 0.243 | 0.161 | 0.149 | 0.262 | 0.262 (ff_cold) | met |
| comply_src | <= 2 % | 0.419 | 0.611 | 0.351 | 0.32 | 0.609 | 0.611 (ss_cold) | met |
| sat_out | >= 0 mV | 73.8 | 60.9 | 65.7 | 92.1 | 60.6 | 60.6 (ff_cold) | met |
| sat_mirror | >= 50 mV | 73.8 | 60.9 | 85.6 | 92.1 | 60.6 | 60.6 (ff_cold) | met |
| line | <= 2 % | 0.694 | 0.962 | 0.516 | 0.566 | 0.841 | 0.962 (ss_cold) | met |
| ripple | <= 3 % | 1.71 | 2.25 | 1.24 | 1.3 | 2.18 | 2.25 (ss_cold) | met |
| ripple_1pct | <= 1 % | 1.71 | 2.25 | 1.24 | 1.3 | 2.18 | 2.25 (ss_cold) | missed (stretch) |
| settle_ramp | <= 10 us | 0 | 0.911 | 0 | 0.205 | 0 | 0.911 (ss_cold) | met |
| settle_wake | <= 10 us | 1.6 | 1.96 | 1.39 | 1.84 | 1.47 | 1.96 (ss_cold) | met |
| startup_off | <= 10 nA | 3.67e-05 | 5e-07 | 0.00141 | 0.000471 | 2.42e-06 | 0.00141 (ff_hot) | met |
| pd_leak | <= 50 nA | 0.332 | 0.242 | 1.2 | 0.707 | 0.496 | 1.2 (ff_hot) | met |
| pd_float | <= 50 mV | 1e-07 | 1.31e-11 | 8.32e-11 | 7.16e-11 | 1e-07 | 1e-07 (tt) | met |
| match_sink0 | <= 0.02 | 0.0149 |  |  |  |  | 0.0149 (tt, 40 seeds) | met |
| match_sink1 | <= 0.02 | 0.0118 |  |  |  |  | 0.0118 (tt, 40 seeds) | met |
| match_sink2 | <= 0.02 | 0.013 |  |  |  |  | 0.013 (tt, 40 seeds) | met |
| match_sink3 | <= 0.02 | 0.0128 |  |  |  |  | 0.0128 (tt, 40 seeds) | met |
| match_sink4 | <= 0.02 | 0.0145 |  |  |  |  | 0.0145 (tt, 40 seeds) | met |
| match_sink5 | <= 0.02 | 0.014 |  |  |  |  | 0.014 (tt, 40 seeds) | met |
| match_sink6 | <= 0.02 | 0.0132 |  |  |  |  | 0.0132 (tt, 40 seeds) | met |
| match_sink7 | <= 0.02 | 0.0143 |  |  |  |  | 0.0143 (tt, 40 seeds) | met |
| match_src0 | <= 0.02 | 0.0133 |  |  |  |  | 0.0133 (tt, 40 seeds) | met |
| match_src1 | <= 0.02 | 0.0122 |  |  |  |  | 0.0122 (tt, 40 seeds) | met |
| match_src2 | <= 0.02 | 0.0117 |  |  |  |  | 0.0117 (tt, 40 seeds) | met |
| match_src3 | <= 0.02 | 0.0132 |  |  |  |  | 0.0132 (tt, 40 seeds) | met |

model_fit (the Verilog-A model against the transistors) has no figure: the model is not built yet.
The crossings that the locked corners leave out (`make crossings`, outside CI) all met their rows;
docs/crossings.md records them.

## Set-up and the two commands

The project needs the machine's ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3
with numpy and pytest, GNU make, and **`signoff`**, the sign-off tool that this project is judged
by (it is installed on the machine, not part of this repository; `signoff help`). Only a run whose
last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`.

Run the main bench at typical and print the twelve output currents (isnk0_ua .. isrc3_ua, in uA, at
0.9 V on each pin, after a 10 us supply ramp):

    make main

Run the tests and the sign-off (the unit tests, then `signoff run` on each configuration in
`signoff/`, whole, then the pending list); this is what `.ci/run` runs after installing numpy and
pytest:

    make test

Other targets: `make sim BENCH=comply CORNER=ss_hot` (one bench at one corner), `make size` (the banks'
sizing step, writes docs/sizing.md), `make crossings` (the crossings that the five locked corners
leave out, outside CI; docs/crossings.md).

## Layout of the repository

- `ip/` the blocks; `benches/` plain ngspice decks (and the post scripts that turn what a deck wrote
  into figures), `benches/loads.spice` each output's cascoded input stage.
- `kbias/` Python: `measure` (readers, edge interpolation, settling, worst, device lookup by nets),
  `probe` (finds the macro's devices in the simulated netlist for the decks), `size` (the banks'
  sizing step), `results` (this README's results table from a run's figures). `tests/` pytest, with `tests/cases/` (inputs written here).
- `signoff/` the configuration (`kunzite_bias.toml`, which includes the locked limits
  `kunzite_bias.limits.toml`) and `pending` (every row not met, every part not built yet).
- `docs/` `sizing.md` (generated by `make size`), `review.md` (the review table),
  `design-notes.md` (each design failure, its cause and fix), `crossings.md`.
