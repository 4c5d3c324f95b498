# First integrator op-amp

The op-amp of the first integrator is a fully differential two-stage Miller amplifier. An NMOS pair (M1A, M1B) with its tail M0 drives PMOS loads (M3A, M3B) whose gates sit at the midpoint of two large resistors across the stage-1 outputs (R1A, R1B). That midpoint is the first-stage common-mode feedback: for common mode the loads act as diodes, so the stage-1 outputs settle one PMOS Vsg below VDD, and for a differential signal they are current sources. The second stage is a PMOS common-source pair (M5A, M5B), which mirrors the loads, with NMOS sinks (M6A, M6B). The output CMFB senses the outputs through RCA and RCB, compares the midpoint with VCM in a weak-inversion pair (M7, M8), and sets the sinks through M10, M12 and the diode M13. Miller capacitors CCA and CCB (MiM) with series resistors RZA and RZB compensate the loop. All bias currents are mirrored from the 10 µA that the block sinks at IBN.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | virtual ground of the integrator, at VCM |
| OUTP, OUTN | output | OUTP follows INP |
| VCM | input | common-mode reference, VDD/2 |
| IBN | input | 10 µA bias current, sunk |

## Why the second stage is PMOS

With the input pair's gates at VCM, the pair's Vds is the stage-1 output level minus (VCM − Vgs1). The plan had an NMOS common-source second stage, which puts the stage-1 outputs one NMOS Vgs above ground. That leaves the pair 0.56 V of Vds − Vdsat at ss, −40 °C and 1.62 V but only 78 mV to 196 mV at ff, 125 °C and 1.98 V, depending on how far the second stage is in weak inversion (an operating-point run of the pair with its drain held at the second stage's Vgs, for 0.5 to 2.5 µA per square). A PMOS second stage puts the stage-1 outputs one PMOS Vsg below VDD instead, and the pair keeps 297 mV of Vds − Vdsat at the cold slow corner and 666 mV at the hot fast corner (`tests/ota_op.test`).

The tail is the tightest device. At ss, −40 °C and 1.62 V it sits at VCM − Vgs1, about 0.10 V, so the bias mirror is drawn in weak inversion (gm/ID of 18 S/A at ss, 125 °C) to keep Vdsat near 40 mV, which leaves it 68 mV of margin.

## Load

The op-amp drives the integrating capacitor, the next integrator's input resistor and the a1 summing resistor. With Rin = 50 kΩ and c1 = 1 (the planning run's unscaled loop, until the loop stage computes the scaled coefficients), the nominal capacitor is 1/(fs·c1·Rin) = 0.3125 pF. The 3-bit bank spans C/1.50 to C/0.59, so the largest code draws 0.530 pF, or 0.591 pF at high MiM density. The resistive load is 50 kΩ in parallel with 100 kΩ, 33.3 kΩ per side.

The testbenches set the load to the code that the trim rule picks at each corner and temperature. They measure an input resistor and a MiM unit of the corner, apply the res_xhigh_po temperature coefficients (TC1 = −2.47e-3/K and TC2 = 2.7e-6/K² about 25 °C), and choose the code from the R·C ratio. The coefficients are applied in the deck because ngspice drops them, since the kit's resistor body is a voltage-dependent expression. A sweep of the kit model from −40 °C to 125 °C returned the same resistance to 0.1 %. At ss, 125 °C with low R and C the ratio is 0.58 and the code is 7, the largest, which is the load the requirement names. At ff, −40 °C with high R and C the code is 0.

## Rows

The rows below are our own, held in `signoff/ctdsm.parts.toml` at the three CI corners and at each of −40 °C and 125 °C with 1.62 V and 1.98 V, after extraction.

| Row | Limit | Reason |
|---|---|---|
| `ota_gain` | ≥ 50 dB | A gain A leaks each integrator and pulls its NTF zero in by about 1/A. At 50 dB the in-band quantization noise rises by 0.15 dB, at 30 dB by 7.8 dB (`tests/reference/test_gain_row.py`). |
| `ota_ugb` | ≥ 96 MHz | 1.5·fs with the integrator load, from the plan. |
| `ota_pm` | ≥ 55° | from the plan |
| `ota_noise` | ≤ 70 nV/√Hz at 1 MHz | the op-amp and preamplifier item of the noise budget, −72 dBFS with a noise gain of 2 |
| `ota_current` | ≤ 400 µA | the first op-amp's share of the 1.5 mA budget: 0.4 mA here, 0.25 mA for each later op-amp, 0.2 mA for the preamplifier and latch, 0.2 mA for DAC references and bias |
| `ota_vocm` | within ±50 mV | the output CMFB holds the outputs at VCM |
| `ota_offset` (stretch) | within ±5 mV over 6 samples | printed for the modulator's offset figure, gates nothing |

The input pair is held to a gm/ID of at least 18 S/A at tt and 27 °C. The sizer uses 21 S/A there, which is 17.0 S/A at ss and 125 °C and 24.2 S/A at ff and −40 °C at the same current density.

## Sizing

`bin/suksize size` works from the gm/ID tables at ss, 125 °C, 1.62 V with low R and C. It sets Cc equal to the largest load, takes gm1 = 2π·UGB·Cc with a 30 % margin, fixes the pair's current density from its gm/ID at the nominal corner, and rounds the tail to whole bias units. The second stage's gm is solved so that the non-dominant pole lies at the unity-gain frequency, with the stage-1 node loaded by the pair's drains, the second stage's gate and a wiring allowance (50 fF per stage-1 node and 80 fF per output, against 27 fF and 66 fF of wiring on those nets in the extracted layout of commit b1eb2fc). RZ is 2/gm5, which places the zero in the left half-plane at gm5/Cc. The candidate then runs the testbenches at all twelve corner combinations with the allowances added, and the sizer raises the bandwidth margin, the zero or the pole ratio until every corner holds its row, for at most 8 attempts. Finally it checks every transistor's Vds − Vdsat against 50 mV from the tables at ss, 125 °C, at ss, −40 °C and 1.62 V, and at ff, 125 °C and 1.98 V, and refuses a sizing that fails, naming the device.

`build/ctdsm/ota/sizing.md` holds the corner table of the last run.

## Results after extraction

The figures below are from the CI run of commit b1eb2fc (`.ci/run` on a clean clone with an empty HOME, 2 cores, 183 s), read from `build/signoff/ctdsm/spec/values.csv`. Every row is simulated by `signoff` on the netlist that it extracted from the layout, with wiring capacitance. The layout is 12,679 µm², and drc, lvs and pex pass.

| Corner | Temperature | Supply | Gain (dB) | UGB (MHz) | PM (deg) | Noise (nV/√Hz) | Current (µA) | VOCM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 1.62 V | 59.3 | 199.4 | 90.9 | 15.4 | 217 | −4.3 |
| tt | −40 °C | 1.98 V | 60.9 | 258.3 | 88.5 | 15.3 | 238 | −5.0 |
| tt | 125 °C | 1.62 V | 54.8 | 107.0 | 80.3 | 19.7 | 249 | −3.3 |
| tt | 125 °C | 1.98 V | 56.1 | 116.6 | 82.3 | 19.4 | 263 | −4.7 |
| ss_hot | −40 °C | 1.62 V | 58.6 | 168.0 | 79.0 | 15.4 | 216 | −4.1 |
| ss_hot | −40 °C | 1.98 V | 60.3 | 194.5 | 81.2 | 15.2 | 237 | −4.5 |
| ss_hot | 125 °C | 1.62 V | 54.0 | 106.4 | 67.3 | 19.7 | 247 | −2.9 |
| ss_hot | 125 °C | 1.98 V | 55.2 | 114.0 | 68.9 | 19.4 | 261 | −4.0 |
| ff_cold | −40 °C | 1.62 V | 59.5 | 310.8 | 82.7 | 15.4 | 218 | −4.5 |
| ff_cold | −40 °C | 1.98 V | 61.1 | 413.7 | 67.3 | 15.3 | 238 | −5.6 |
| ff_cold | 125 °C | 1.62 V | 55.3 | 112.5 | 92.4 | 19.6 | 250 | −3.8 |
| ff_cold | 125 °C | 1.98 V | 56.5 | 127.1 | 94.3 | 19.4 | 266 | −5.4 |

The input offset over 6 mismatch samples at tt ranged from −1.65 mV to 1.15 mV.

The unity-gain bandwidth varies by a factor of 4 because the pair's gm follows 1/T at a fixed bias current and the trim code, and with it the load, falls from 7 when hot with low RC to 0 when cold with high RC. The least margin is at ss, 125 °C and 1.62 V, the corner that the requirement names, with the largest code.

At commit db0e825 the trim rule changed to take the smallest capacitance that is not below the one needed, so the integrators are never left fast (`doc/trim_study.md`). Some corners then take one code more. The CI run of that commit (240 s on 2 cores) met every row, and its least UGB was 105.4 MHz at tt, 125 °C and 1.62 V. The table above was not rerun.

## Open points

- The offset row is a stretch row over 6 samples. On the schematic the spread was σ = 2.3 mV, and doubling the pair's area (L from 0.35 µm to 0.5 µm) moved it little, which points at the PMOS loads rather than the pair.
- The op-amp is sized for c1 = 1. The scaled loop needs c1 = 0.636, a first integrating capacitor 1.57 times larger, so the op-amp must be sized again for that load when the integrator cell is built.
- The bench load is the trim code that the rule picks from the kit's R and C. The modulator's benches will pick it from a calibration, and the first integrator's real load then replaces the ideal one.
- The bias current comes from an ideal 10 µA source in the testbenches.
