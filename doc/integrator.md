# Integrators

The loop filter is three active-RC integrators built from one cell file, `lib/suksize/cells/integrator.tcl`, each around an op-amp of its own. The design file names, for each instance, its op-amp, the coefficient of its input resistors, its input resistance and the pair that its outputs drive. The capacitor follows from these, so that R·C = Ts/gain at nominal R and C.

| Instance | Op-amp | Gain | Input R (kΩ) | Second pair | Nominal C (fF) | Bank: fixed + units (fF) | Output load (kΩ a side) |
|---|---|---|---|---|---|---|---|
| int1 | ota | c1 = 0.63625 | 50 | DAC, 50 kΩ | 491.2 | 327.4 + 72.2, 144.3, 288.6 | 33.3 (int2 input, 100 kΩ summing) |
| int2 | ota2 | c2 = 0.44105 | 50 | resonator g23 = 0.05555, 397.0 kΩ | 708.5 | 472.4 + 104.1, 208.2, 416.3 | 80.5 (int3 input, 135 kΩ summing) |
| int3 | ota3 | c3 = 0.10410 | 200 | none | 750.5 | 500.3 + 110.2, 220.5, 441.0 | 74.7 (int2 resonator, 92 kΩ summing) |

The coefficients are the scaled ones of `doc/trim_study.md`. The summing resistors of a2 and a3 (135 kΩ and 92 kΩ) are the 100 kΩ of a1 scaled by a1/a2 and a1/a3, until the summing network is built.

## Circuit

Each side has its input resistor, drawn as two series segments, and in int1 and int2 a second pair into the same virtual ground. Each output feeds back to the opposite virtual ground through a fixed MiM capacitor and three binary units. Every unit hangs from its output on one plate and reaches the virtual ground through an NMOS series switch on the other. An NMOS shunt holds the plate of a unit that is switched out at VCM, so that it never floats. Two inverters per TRIM bit drive the series and shunt gates in opposite phase. In int1, transmission gates connect OUTP and OUTN to TP and TN while TEST is high.

| Port | Direction | Instances | Description |
|---|---|---|---|
| VDD, VSS | supply | all | 1.62 V to 1.98 V |
| VCM | input | all | 0.8 V common mode, also the shunts' level |
| IBN | input | all | op-amp bias, 10 µA sunk |
| INP, INN | input | all | input resistors |
| DACP, DACN | input | int1 | DAC resistors |
| FBP, FBN | input | int2 | resonator resistors, from int3's outputs |
| OUTP, OUTN | output | all | integrator outputs |
| TRIM0 to TRIM2 | input | all | capacitor code, 1 switches a unit in |
| TEST | input | int1 | connects OUTP to TP and OUTN to TN |
| TP, TN | output | int1 | test outputs, open while TEST is low |

Each series switch is sized from a 10/0.15 µm `nfet_01v8` that measured 10.7 kΩ at ss, −40 °C, 1.62 V. The rule scales that on-resistance by the switch's width for a pole at 5·fs with the unit at high MiM density, and rounds each finger up to the 10 nm grid. The drawn switches, fingers of 4.33 to 5.00 µm, reach 5·fs at ss, −40 °C, 1.62 V with the locked ss corner's low MiM density, and fail 5·fs there with high MiM density. Slow transistors with high MiM density is not a corner of the specification.

## Layout

Each integrator is drawn by the same row engine as the op-amps, with its op-amp's layout placed below its own rows as instance `XA`. The integrator's trunk column opens with vgp, VDD, vgn, VSS, IBN and VCM in the op-amp's own order, so those six run straight down into the op-amp's trunks, and OUTP and OUTN reach it on metal-4 straps in the gap between the blocks. Two p-tap bands across the gap join the two p-tap rings into one ring round the whole cell.

- The input and DAC (or resonator) resistors are common-centroid: each is two series segments placed ABBA between two dummy resistors.
- The capacitor halves are interleaved between two dummy units, with the fixed parts CFA and CFB in the middle and the units mirrored about them. Each unit is one plate, so a gradient along the row is not cancelled within a pair.
- Every port and the inner nets vgp, vgn and the unit plates u0a to u2b are labelled on metal in the top cell, so that the benches can probe them on the merged extraction.

| Cell | Size (µm) | Devices in the merged extraction |
|---|---|---|
| int1 | 171.6 × 244.4 | 128 |
| int2 | 186.2 × 227.9 | 160 |
| int3 | 187.5 × 222.0 | 160 |

The single MiM row sets the width, so the switch, shunt and driver rows leave room unused. The virtual grounds carry 160 fF and 177 fF of wiring in int1 (int2 180 and 199 fF), about 100 to 140 fF more than the 60 fF that the first op-amp was sized for. The rows below are measured with it.

## Rows of the second and third op-amps

A later integrator's errors reach the modulator input divided by the gain of the integrators before it. The rows of ota2 and ota3 follow from the first op-amp's rows on that basis.

- Unity-gain frequency. An integrator whose op-amp has a unity-gain frequency ωu runs with the effective time constant R·C + (1 + R/R2)/ωu, where R2 is its second pair. The first op-amp at its 96 MHz minimum leaves an error of (1 + R/R2)·c/(ωu·Ts) = 0.135 in int1. For int2 and int3 to err no more, ota2 needs ωu ≥ 1.126·0.44105/(0.135·Ts), 37.5 MHz, and ota3 ≥ 0.1041/(0.135·Ts), 7.9 MHz. The rows ask for 38 MHz and 8 MHz.
- Slew rate. The steepest output of int2 comes with x1 at the edge of its linear range, 0.5 V a side through 50 kΩ, and x3 aiding through the resonator, 10 µA + 1.26 µA into 708.5 fF, or 15.9 V/µs. int3 takes 0.5 V through 200 kΩ into 750.5 fF, 3.3 V/µs. Their inputs are other integrators' outputs, which never step, so the first op-amp's step bench does not apply. Their slewing is judged in their integrators' ramp benches, which switch the inputs to these levels at once and hold the virtual grounds to the integrator row below. Sizing still takes 1.5 times int2's slope, 24 V/µs, for the first stage's current.
- Noise. In the band, an op-amp's input noise reaches its integrator's input times its noise gain (1 + R/R2) and is then divided by the gain of the integrators before it at the band edge, |c1·fs/(2π·1 MHz)| = 6.48 for int2 and 6.48·|c2·fs/(2π·1 MHz)| = 29.1 for int3. The first op-amp's 70 nV/√Hz reaches the input as 140 nV/√Hz with its noise gain of 2. We allow each later op-amp a quarter of that, 35 nV/√Hz at the input, which for the two of them adds 0.5 dB to the op-amp noise of the budget. That gives 35·6.48/1.126 = 201 nV/√Hz for ota2 and 35·29.1 = 1019 nV/√Hz for ota3; the rows ask for 200 and 1000 nV/√Hz at 1 MHz.
- Gain. The trim study models every integrator with the design's 50 dB minimum as a leak, so both rows keep 50 dB.
- Phase margin, output common mode and common-mode decay keep the first op-amp's limits, because the circuit is the same and those limits do not depend on the integrator. The common-mode loops are the first op-amp's, so the kick bench alone judges them, with a time step that grows with the slower op-amp (50.5 ps against 20 ps), and there is no start-up bench for ota2 and ota3.
- Current. The budget gives 1.5 mA to the op-amps, the comparator, the DAC and the bias. With the first op-amp at its 400 µA row and the comparator at its 200 µA row, ota2 gets 350 µA and ota3 300 µA, which leaves 250 µA for the DAC's 16 µA and the bias.

| Row | ota2 | ota3 | Bench |
|---|---|---|---|
| DC gain | ≥ 50 dB | ≥ 50 dB | `otaN_ac` |
| Unity-gain frequency | ≥ 38 MHz | ≥ 8 MHz | `otaN_ac` |
| Phase margin | ≥ 55° | ≥ 55° | `otaN_ac` |
| Noise at 1 MHz | ≤ 200 nV/√Hz | ≤ 1000 nV/√Hz | `otaN_noise` |
| Supply current | ≤ 350 µA | ≤ 300 µA | `otaN_op` |
| Output common mode | ±50 mV | ±50 mV | `otaN_op` |
| Common-mode decay after a kick | ≤ 0.05 | ≤ 0.05 | `otaN_kick` |

Every row holds at the three locked corners, −40 °C and 125 °C, 1.62 V and 1.98 V, and 7, 10 and 13 µA, on the merged extraction with the op-amp's own integrator as its load.

ota2 and ota3 are sized by the same `bin/suksize size` as the first op-amp, from their own sections of `designs/ctdsm.tcl` with their own integrators' loads. Their outputs drive 80.5 kΩ and 74.7 kΩ, so the second stage must carry most of the gain, and it is sized to put its pole at three times the unity-gain frequency (`pole_ratio 3`, against 1.3 in the first op-amp). Trial first cuts of ota3 at its own 8 MHz and at 20 MHz, run at six corners in a scratch folder and not kept, gave a second stage that held only 30 to 49 dB into its load, so ota3 is sized to ota2's bandwidth and slew targets and meets its own rows with room. Sizing verifies 7 and 13 µA with the ac, noise and operating-point benches alone; sign-off runs every row at 7, 10 and 13 µA.

## Rows of the integrators

- Time constant. The ac bench measures each integrator's unity-gain frequency, from its inputs to its outputs, at all eight codes. It then calibrates as the foreground calibration will: the effective time constant at code 3 gives a code by the tool's rule, and a second pass from that code gives the final one. The row is α, the unity-gain frequency at the final code over its nominal c·fs/2π. The rule never picks a code that leaves the integrator fast, and between samples it can leave α as low as the fixed part over the fixed part and one unit, so the row asks for α from 0.8194 to 1.0, the rule's range in `doc/trim_study.md`.
- Bank. The unity-gain frequency must fall from each code to the next, 7 steps out of 7.
- Switch pole. With every unit in, the voltage across each series switch over the voltage across its unit at 1 MHz gives ω·Ron·C, and so the switch's pole. The least of the six must be above 5·fs, 320 MHz.
- Virtual-ground swing. The ramp bench applies the steepest input: in int1 a full-scale input with the DAC pushing the same way, 8 µA + 8 µA a side, stepping as the DAC does, and in int2 and int3 the inputs at the edge of their linear range, reached at the steepest slope of the integrator before. The virtual grounds' largest difference until the outputs have moved by 90 % of their range must stay below the input at which the op-amp's split-tail pair has moved two thirds of one half's current to the other, so that the first stage stays clear of slewing. That input is (2/3)·I0·RD + ln 5/(gm/ID), with the half tail I0 at 7 µA of bias, RD at the kit's low sheet resistance (0.85 of nominal) and the pair's design gm/ID of 22 S/A: 108 mV for ota (24.5 µA, 2.51 kΩ) and 154 mV for ota2 and ota3 (14.0 µA, 10.24 kΩ). `suksize::cells::ota::steering_input` gives these from the sizes.

The ac bench's calibration stands in for the port-only calibration of the modulator, which the DAC and summing network bring. Each integrator is calibrated here from its own time constant, while in the modulator all three take the first integrator's code. Their op-amps' shares of the time constant differ by up to the spread between ε at the first op-amp's and the later op-amps' corners, which these rows do not cover.

## Results

Worst figure of each row over the three locked corners, −40 °C and 125 °C, 1.62 V and 1.98 V and 7, 10 and 13 µA, on the merged extractions, from `signoff run signoff/ctdsm.toml` on the tree of the commit that added this note (run locally on 8 cores).

| Row | Limit | Worst | Where |
|---|---|---|---|
| int1_alpha | 0.8194 to 1.0 | 0.8209 to 0.9809 | ff, 125 °C, 1.98 V, 7 µA (least) |
| int2_alpha | 0.8194 to 1.0 | 0.8207 to 0.9683 | ff, 125 °C, 1.62 V, 7 µA (least) |
| int3_alpha | 0.8194 to 1.0 | 0.8906 to 0.9883 | tt, −40 °C, 1.98 V, 13 µA (greatest) |
| int1_bank, int2_bank, int3_bank | 7 steps | 7 steps | every condition |
| int1_switch_pole | ≥ 320 MHz | 332.0 MHz | ss, −40 °C, 1.62 V, 7 µA |
| int2_switch_pole | ≥ 320 MHz | 331.4 MHz | ss, −40 °C, 1.62 V, 13 µA |
| int3_switch_pole | ≥ 320 MHz | 346.5 MHz | ss, −40 °C, 1.62 V, 13 µA |
| int1_vg_swing | ≤ 108 mV | 76.5 mV | ff, −40 °C, 1.98 V, 7 µA |
| int2_vg_swing | ≤ 154 mV | 101.9 mV | ff, −40 °C, 1.62 V, 7 µA |
| int3_vg_swing | ≤ 154 mV | 24.9 mV | ff, −40 °C, 1.62 V, 7 µA |
| ota2_gain / ota3_gain | ≥ 50 dB | 50.4 / 50.2 dB | ff, 125 °C, 1.62 V, 13 µA |
| ota2_ugb / ota3_ugb | ≥ 38 / 8 MHz | 43.6 / 44.9 MHz | ff, 125 °C, 1.62 V, 7 µA |
| ota2_pm / ota3_pm | ≥ 55° | 73.6° / 68.0° | ss, 125 °C, 1.62 V, 7 µA |
| ota2_noise / ota3_noise | ≤ 200 / 1000 nV/√Hz | 56.1 / 56.1 nV/√Hz | ff, 125 °C, 1.98 V, 13 µA |
| ota2_current / ota3_current | ≤ 350 / 300 µA | 269.6 / 269.6 µA | ff, 125 °C, 1.98 V, 13 µA |
| ota2_vocm / ota3_vocm | ±50 mV | 6.6 / 6.6 mV | ss, 125 °C, 1.98 V, 13 µA |
| ota2_cm_decay / ota3_cm_decay | ≤ 0.05 | 0.048 / 0.033 | ss, −40 °C, 1.62 V, 7 µA |

At 10 µA of bias the three op-amps draw at most 294, 211 and 211 µA (ff, 125 °C, 1.98 V), 716 µA together, which with the comparator's 200 µA row leaves 0.58 mA of the 1.5 mA budget for the DAC and the bias. At 13 µA they draw at most 377, 270 and 270 µA.

The least α of int1 and int2 lies 0.2 % above the rule's bound. These points sit just past a code boundary, where the rule leaves the fixed part over the fixed part and one unit; the op-amp's share of the time constant moves them by a few tenths of a percent either way. The common-mode decay of ota2 is 0.048 against 0.05, and the switch poles stand 3.6 % above 5·fs at the locked ss corner, whose MiM density is low. High density adds 25 % of capacitance per area (2.23 against 1.78 fF/µm²), which takes them below 5·fs.
