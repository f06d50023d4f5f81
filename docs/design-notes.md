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
  no figure: "the macro did not start"). A DC operating point there sits at I_ref 0.2 uA with the
  start-up injector MI passing 0.17 uA.
- **Cause:** see the start-up entry below (filled from the start-up work).
