# kunzite-bias: trim procedure

## 1. The trim

The twelve output currents are set by RS in the constant-gm reference, and the current falls as RS
rises. RS is a fixed part R0 in series with four binary-weighted res_high_po segments of 8, 4, 2 and 1
units, each shunted by an nfet switch that conducts while its bit is low. Each bit enters the macro
on its own pin (trim0 to trim3, trim0 the least significant) through one inverter. A set bit puts its
segment in, so a higher code gives a smaller current: at tt and 27 C, code 0 gives about 6.6 uA and
code 15 about 3.7 uA, in steps of 2.8 to 4.5 %.

The macro holds no trim state. The code comes from the chip's always-on register, which the
microcontroller loads from its non-volatile memory at boot, and the pins must be static while the
outputs are in use. The register's reset code is 0110 (trim2 and trim1 high), the code nearest 5 uA
at tt.

The following table lists the trim pins.

| pin | level | function |
|---|---|---|
| trim0 | 0 or VDD, static | bit 0, one unit of RS in when high |
| trim1 | 0 or VDD, static | bit 1, two units |
| trim2 | 0 or VDD, static | bit 2, four units |
| trim3 | 0 or VDD, static | bit 3, eight units |

## 2. Test conditions

Every die is trimmed once, at wafer sort or final test, under the conditions below.

| condition | value |
|---|---|
| temperature | 27 C |
| supply | 1.80 V |
| PD | low |
| measured output | isnk0, forced to 0.9 V by the tester's source-measure unit |
| other outputs | on their own loads, or open |
| wait after power-up or a code write | at least 10 us before a measurement |
| current resolution | 10 nA or finer (0.2 % of 5 uA) |

The 10 us wait covers the start-up and a code change from the lowest to the highest code. The start
bench's ramp_us, wake_us and code_us are each at most 5.34 us at the five corners (settle_ramp,
ss_cold, on the whole macro extracted in the run of the datasheet's section 4).

## 3. Computing the code

The code is found by successive approximation, most significant bit first, in four measurements and
a check:

1. Start from code 0000.
2. For bit 3, then 2, 1 and 0: write the code with that bit set into the register, wait, measure
   isnk0. Keep the bit if the current is still at or above 5.000 uA; otherwise clear it.
3. After the four bits, the code is the largest whose current is at or above 5 uA. Unless it is
   15, measure the next code up once, and keep whichever of the two is nearer 5 uA.

Because every step lowers the current (the steps are monotonic at every process and resistor
corner), the search cannot settle on a wrong code. The trimmed current is then within half a step
of 5 uA: the largest step is 4.89 % at nominal models and reached 5.07 % in the worst of 10 mismatch
seeds, so the residual is about 2.5 % at most.

## 4. Writing, checking and storing

1. Write the chosen code into the register and wait 10 us.
2. Measure isnk0 once more. The die passes if the current is within 2.5 % of 5 uA. A die at an end
   code (0 or 15) that stays outside that band is outside the trim range and is rejected.
3. The tester hands the code to the host, which stores it in the chip's non-volatile memory with the
   die's other calibration data.

## 5. Boot sequence

After every power cycle the always-on register holds the reset code 0110, and the untrimmed current
spreads over the process and resistor corners (section 6). The boot firmware must therefore:

1. hold PD high while the supply comes up;
2. read the stored code from non-volatile memory and write it into the always-on register;
3. release PD and wait at least 10 us before the front-end uses the bias currents.

A code written while PD is low moves every output by up to the trim range (from code 0 to code 15
about 43 % of current) and the outputs settle within 1.29 us (the start bench's code_us, ff_cold,
the whole macro extracted, .ci/run on 47b46bb). The front-end must not be sampling during such a
write.

## 6. Expected results

The trim search (`make trim`, benches/trim.py) runs this procedure on the simulated macro: at each
locked corner's process and resistor models, at 27 C and 1.8 V, with isnk0 forced to 0.9 V and the
other outputs on their loads, then at the corner's own supply and temperature with the code it
found. The datasheet's section 5 table gives its figures on the present circuit, the whole macro
extracted: the code found at each corner, the current trimmed at 27 C and at the corner, the reset
code's current and the largest and smallest steps.

Every corner trims to within 2.1 % at 27 C. Away from 27 C the trimmed current follows the macro's
temperature coefficient, about +2,660 ppm/K, which a trim at one temperature cannot remove.

The codes cover the 27 C spread of tt, ss and ff with res low, typical and high and 3 sigma of the
reference's mismatch, but with less than the one step of margin at each end that the budget asks
(docs/trim-sizing.md, -0.01 and -0.03 step). A die beyond about 3 sigma at the extreme corners
lands on code 0 or 15 outside the 2.5 % band, and the check in section 4 rejects it.
