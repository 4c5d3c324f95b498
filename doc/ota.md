# First integrator op-amp

The op-amp of the first integrator is a fully differential two-stage Miller amplifier. An NMOS pair (M1A, M1B) with its tail M0 drives PMOS loads (M3A, M3B) whose gates sit at the midpoint of two large resistors across the stage-1 outputs (R1A, R1B). That midpoint is the first-stage common-mode feedback: for common mode the loads act as diodes, so the stage-1 outputs settle one PMOS Vsg below VDD, and for a differential signal they are current sources. The second stage is a PMOS common-source pair (M5A, M5B), which mirrors the loads, with NMOS sinks (M6A, M6B). The output CMFB senses the outputs through RCA and RCB, bypassed by the MiM capacitors CSA and CSB, compares the midpoint with VCM in a weak-inversion pair (M7, M8), and sets the sinks through M10, M12 and the diode M13. Miller capacitors CCA and CCB (MiM) with series resistors RZA and RZB compensate the loop. All bias currents are mirrored from the current that the block sinks at IBN, so every current of the op-amp follows it.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | virtual ground of the integrator, at VCM |
| OUTP, OUTN | output | OUTP follows INP |
| VCM | input | common-mode reference, 0.8 V from the reference block at every supply |
| IBN | input | 10 µA bias current within ±30 %, sunk |

## Why the second stage is PMOS

With the input pair's gates at VCM, the pair's Vds is the stage-1 output level minus (VCM − Vgs1). The plan had an NMOS common-source second stage, which puts the stage-1 outputs one NMOS Vgs above ground. That leaves the pair 0.56 V of Vds − Vdsat at ss, −40 °C and 1.62 V but only 78 mV to 196 mV at ff, 125 °C and 1.98 V, depending on how far the second stage is in weak inversion (an operating-point run of the pair with its drain held at the second stage's Vgs, for 0.5 to 2.5 µA per square). A PMOS second stage puts the stage-1 outputs one PMOS Vsg below VDD instead, and the pair keeps 297 mV of Vds − Vdsat at the cold slow corner and 666 mV at the hot fast corner (`tests/ota_op.test`).

The tail is the tightest device. At ss, −40 °C and 1.62 V it sits at VCM − Vgs1, about 0.10 V, so the bias mirror is drawn in weak inversion (gm/ID of 18 S/A at ss, 125 °C) to keep Vdsat near 40 mV. With VCM at 0.8 V the table estimate leaves it 75 mV of margin at 7 µA and 51 mV at 13 µA, where the pair's Vgs is largest.

## Load

The op-amp drives the integrating capacitor, the next integrator's input resistor and the a1 summing resistor. With Rin = 50 kΩ and c1 = 1 (the planning run's unscaled loop, until the loop stage computes the scaled coefficients), the nominal capacitor is 1/(fs·c1·Rin) = 0.3125 pF. The 3-bit bank spans C/1.50 to C/0.59, so the largest code draws 0.530 pF, or 0.591 pF at high MiM density. The resistive load is 50 kΩ in parallel with 100 kΩ, 33.3 kΩ per side.

The testbenches set the load to the code that the trim rule picks at each corner and temperature. They measure an input resistor and a MiM unit of the corner, apply the res_xhigh_po temperature coefficients (TC1 = −2.47e-3/K and TC2 = 2.7e-6/K² about 25 °C), and choose the code from the R·C ratio. The coefficients are applied in the deck because ngspice drops them, since the kit's resistor body is a voltage-dependent expression. A sweep of the kit model from −40 °C to 125 °C returned the same resistance to 0.1 %. At ss, 125 °C with low R and C the ratio is 0.58 and the code is 7, the largest, which is the load the requirement names. At ff, −40 °C with high R and C the code is 0.

## Rows

The rows below are our own, held in `signoff/ctdsm.parts.toml` at the three CI corners and at each of −40 °C and 125 °C with 1.62 V and 1.98 V, on the merged extraction. The rows without a bias run at 10 µA, and each `_bias` row repeats its row at 7 µA and 13 µA.

| Row | Limit | Reason |
|---|---|---|
| `ota_gain` | ≥ 50 dB | A gain A leaks each integrator and pulls its NTF zero in by about 1/A. At 50 dB the in-band quantization noise rises by 0.15 dB, at 30 dB by 7.8 dB (`tests/reference/test_gain_row.py`). |
| `ota_ugb` | ≥ 96 MHz | 1.5·fs with the integrator load, from the plan. |
| `ota_pm` | ≥ 55° | from the plan |
| `ota_noise` | ≤ 70 nV/√Hz at 1 MHz | the op-amp and preamplifier item of the noise budget, −72 dBFS with a noise gain of 2 |
| `ota_current` | ≤ 400 µA | the first op-amp's share of the 1.5 mA budget: 0.4 mA here, 0.25 mA for each later op-amp, 0.2 mA for the preamplifier and latch, 0.2 mA for DAC references and bias |
| `ota_vocm` | within ±50 mV | the output CMFB holds the outputs at VCM |
| `ota_gain_bias`, `ota_ugb_bias`, `ota_pm_bias`, `ota_noise_bias`, `ota_current_bias`, `ota_vocm_bias` | as above | the same rows at 7 µA and 13 µA, the ends of the bias that the reference block guarantees |
| `ota_slew` | ≥ 49 V/µs at 7, 10 and 13 µA | 1.5 times the first integrator's steepest output (below) |
| `ota_offset` (stretch) | within ±5 mV over 6 samples | printed for the modulator's offset figure, gates nothing |

The input pair is held to a gm/ID of at least 18 S/A at tt and 27 °C. The sizer uses 21 S/A there, which is 17.0 S/A at ss and 125 °C and 24.2 S/A at ff and −40 °C at the same current density.

## Sizing

`bin/suksize size` works from the gm/ID tables at ss, 125 °C, 1.62 V with low R and C. It sets Cc equal to the largest load, takes gm1 = 2π·UGB·Cc with a 30 % margin, fixes the pair's current density from its gm/ID at the nominal corner, and rounds the tail to whole bias units. The second stage's gm is solved so that the non-dominant pole lies at the unity-gain frequency, with the stage-1 node loaded by the pair's drains, the second stage's gate and a wiring allowance (50 fF per stage-1 node and 80 fF per output, against 27 fF and 66 fF of wiring on those nets in the extracted layout of commit b1eb2fc). RZ is 2/gm5, which places the zero in the left half-plane at gm5/Cc. The candidate then runs the testbenches at all twelve corner combinations with the allowances added, and the sizer raises the bandwidth margin, the zero or the pole ratio until every corner holds its row, for at most 8 attempts. Finally it checks every transistor's Vds − Vdsat against 50 mV from the tables at ss, 125 °C, at ss, −40 °C and 1.62 V, and at ff, 125 °C and 1.98 V, each at 7 µA and 13 µA with VCM at 0.8 V, and refuses a sizing that fails, naming the device. The attempts run at 10 µA. The accepted sizing is then simulated once at 7, 10 and 13 µA with the slew bench added, for the report only.

The second stage mirrors the loads in half steps of the pair current, and the sense capacitors are counted in the output load. The bias mirror is split into fingers of at most 12 µm, against 5 µm for the other devices. That draws MB, M0 and M9 as 10, 60 and 10 fingers where they were 22, 132 and 22, and signoff's per-finger extraction of the op-amp fell from 323 devices to 239. Fingers of 13 µm broke the latch-up rule LU.2 (n-diffusion more than 15 µm from a p-tap) in the mirror's folded rows.

`build/ctdsm/ota/sizing.md` holds the corner table of the last run.

## Bias range

The reference block holds IBIAS within ±30 % of 10 µA, and the op-amp's currents follow it. The weak-inversion pair's gm follows the current and 1/T, so the unity-gain frequency spreads by about 6.7 times between 7 µA at 125 °C and 13 µA at −40 °C, and the phase margin has to hold over all of it. Apart from the slew rate (next section), the sizing meets every row at 10 µA and 13 µA, and every row at 7 µA but the bandwidth, which is 65 to 74 MHz at 125 °C against 96 MHz (figures below).

Sizing for 96 MHz at 7 µA does not fit in the current row. A search of the sizer's choices (bandwidth margin, Cc ratio, pole ratio, zero factor, pair and load lengths, gm/ID of the pair, second stage and bias, bias and CMFB units), four full sizing runs and about fifty screening runs of the first cut at the limiting corners on the schematic with wiring allowances, found none. Every sizing that reached 96 MHz at 7 µA either drew 403 to 536 µA at 13 µA (ff, 125 °C, 1.98 V) or missed another row at the limiting corners: the phase margin at ss, 125 °C, 7 µA (50 to 55°), the phase margin at 13 µA (23 to 55°), the gain at 7 µA (49.0 to 49.9 dB) or the tail's saturation at ss, −40 °C, 1.62 V, 13 µA (36 mV). The one run that met every bandwidth, phase margin and gain row drew 455 µA at 13 µA. The search ran before the sense capacitors were added, which moved the phase margin at 13 µA from 50° to 62°, so its phase margin figures at 13 µA are pessimistic now, but its currents are not.

Two things block it. The second stage takes about 80 % of the current, and the current spread between 7 µA and 13 µA is 1.86, so a 400 µA row at 13 µA leaves 215 µA at 7 µA. And RZ is a fixed res_xhigh_po resistor, which rises by 1.35 times from ss, 125 °C to ff, −40 °C while gm5 rises with the bias and the cold, so the nulling zero gives little phase at the hot end and lifts the gain above the zero, gm1·(RZ − 1/gm5), toward 0 dB at the cold end. The changes of circuit that would lift it are an RZ that tracks 1/gm5 (a triode MOS biased from a replica of M5), compensation through a current buffer, or a local bias that does not follow IBN. `ctdsm:spec:ota_ugb_bias` stands open in `signoff/pending` until one of them is built.

## Slew rate

At full scale the input and DAC currents add to 16 µA a side into C1 = 1/(fs·c1·Rin). With the scaled c1 of 0.636 (`doc/trim_study.md`), C1 is 0.491 pF and the output moves at 32.6 V/µs, and with the plan's 50 % margin the row is 49 V/µs. The op-amp is sized for c1 = 1, whose 0.3125 pF would move the output at 51 V/µs and ask for 77 V/µs, but the integrator takes the scaled c1 and the row follows the integrator.

The `ota_slew` bench closes the op-amp as an inverting stage of gain −1 (50 kΩ in and back) with the integrator load of the corner's trim code, steps each input by 0.4 V at 20 ns and back at 70 ns, and reads each output's slope between 20 % and 80 % of its own settled step. `sr_v_us` is the least of the four edges. `tests/slew.test` checks the measurement on drawn ramps of known rate, a slower rise and a slower fall read from either output, and fails on an output that never steps. With the pair switched, half the tail current charges each Miller capacitor, so each output moves at Itail/(2·Cc). At tt, 27 °C, 1.8 V and 10 µA the schematic gives 44.0 V/µs against 46.1 V/µs from the mirror's 60 µA tail and the netlist's 0.651 pF (`tests/ota_op.test`, within 20 %).

The row is not met. On the merged extraction the slew rate is 24 to 32 V/µs at 7 µA, 34 to 45 V/µs at 10 µA and 43 to 56 V/µs at 13 µA. A weak-inversion pair slews at its unity-gain frequency over its gm/ID: Itail/(2·Cc) = ωu/(gm/ID), whatever Cc is. With gm/ID at 17 S/A at 125 °C, 49 V/µs at 7 µA needs about 130 MHz there, 1.8 times the bandwidth that already does not fit (previous section). Two sizing runs that set the tail for 49 V/µs and 42 V/µs at 7 µA reached 45 to 49 V/µs at the hot corners but drew 586 µA and 765 µA at 13 µA, and the first lost its phase margin at ff, −40 °C, 13 µA (33°). A pair out of weak inversion cannot be used (the tail's headroom at ss, −40 °C, 1.62 V), so the slew rate needs a class-AB or slew-boosted first stage. `ctdsm:spec:ota_slew` stands open in `signoff/pending`.

## Common-mode loop

The slew bench first found a fault of the output CMFB. At ss, −40 °C, 13 µA a large step left the outputs ringing at about 25 MHz and recovering at 7 V/µs on the extracted netlist, while the schematic recovered at 58 V/µs. The sense resistors are 200 kΩ each, and with the CMFB pair's gates and the sense net's wiring (100 fF reproduced it on the schematic) they put a pole near 16 MHz into the common-mode loop. CSA and CSB, 0.1 pF each across the sense resistors, take the pole out. With them the same step reads 64 V/µs on the schematic with the added wiring and 56 V/µs on the extraction, and the swing after a 5 µA common-mode current step falls from 18 mV to 5 mV peak to peak. No row checks the common-mode loop's own phase margin yet.

## Results after extraction

The figures below are from the CI run of commit f669582 (`.ci/run` on a clean clone with an empty HOME, 2 cores, 580 s), read from `build/signoff/ctdsm/spec/values.csv`. A run on the tree of commit 9cc6256 gave the same figures. Every row is simulated on the merged extraction (`bin/suksize extract`, 44 devices with every wiring capacitance, 844 fF), which lvs matches to the schematic. Signoff's own extraction of the same layout has 239 devices, one per finger. The layout is 14,084 µm², and drc, lvs and pex pass. At 10 µA:

| Corner | Temperature | Supply | Gain (dB) | UGB (MHz) | PM (deg) | Noise (nV/√Hz) | Current (µA) | VOCM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 1.62 V | 59.9 | 158.0 | 83.4 | 15.4 | 236 | −4.3 |
| tt | −40 °C | 1.98 V | 61.6 | 166.6 | 85.8 | 15.5 | 249 | −1.5 |
| tt | 125 °C | 1.62 V | 55.6 | 100.2 | 74.0 | 19.7 | 274 | −3.3 |
| tt | 125 °C | 1.98 V | 56.9 | 102.9 | 76.0 | 19.8 | 286 | −0.2 |
| ss_hot | −40 °C | 1.62 V | 59.3 | 148.5 | 71.8 | 15.4 | 232 | −4.3 |
| ss_hot | −40 °C | 1.98 V | 61.0 | 154.0 | 74.3 | 15.5 | 245 | −1.6 |
| ss_hot | 125 °C | 1.62 V | 54.8 | 103.1 | 64.2 | 19.7 | 271 | −2.9 |
| ss_hot | 125 °C | 1.98 V | 56.1 | 105.4 | 66.1 | 19.8 | 283 | 0.0 |
| ff_cold | −40 °C | 1.62 V | 60.2 | 194.5 | 92.0 | 15.4 | 239 | −4.5 |
| ff_cold | −40 °C | 1.98 V | 61.7 | 216.2 | 92.4 | 15.5 | 253 | −1.7 |
| ff_cold | 125 °C | 1.62 V | 56.1 | 100.7 | 84.3 | 19.7 | 277 | −3.7 |
| ff_cold | 125 °C | 1.98 V | 57.3 | 104.2 | 86.5 | 19.7 | 290 | −0.6 |

At the ends of the bias, over the same corners, temperatures and supplies:

| Row | 7 µA | 13 µA | Limit |
|---|---|---|---|
| Gain (dB) | 52.6 to 60.1 | 56.1 to 62.7 | ≥ 50 |
| UGB (MHz) | 65.0 to 103.5 | 136.0 to 436.5 | ≥ 96 |
| PM (deg) | 60.0 to 91.0 | 62.2 to 89.4 | ≥ 55 |
| Noise (nV/√Hz) | 16.4 to 21.6 | 14.8 to 18.6 | ≤ 70 |
| Current (µA) | 165 to 206 | 299 to 372 | ≤ 400 |
| VOCM (mV) | −4.7 to 0.0 | −4.5 to 0.1 | ±50 |
| Slew rate (V/µs) | 24.2 to 31.8 | 42.9 to 55.8 | ≥ 49 |

The slew rate at 10 µA is 34.1 to 44.8 V/µs. The least bandwidth at 7 µA is at ff_cold, 125 °C, 1.62 V, where the trim code is 3. The input offset over the 6 mismatch samples at tt is −2.80 mV to 0.91 mV, and a run of 100 samples on the same extraction gave σ = 2.1 mV (−5.6 mV to 6.1 mV).

The unity-gain bandwidth varies by a factor of 2.2 at 10 µA because the pair's gm follows 1/T at a fixed bias current, and the trim code, and with it the load, falls from 7 when hot with low RC to 0 when cold with high RC. The least margin at 10 µA is at ss, 125 °C and 1.62 V, with the largest code.

## Open points

- The offset row is a stretch row over 6 samples. On the schematic the spread was σ = 2.3 mV, on the merged extraction σ = 2.1 mV over 100 samples, and doubling the pair's area (L from 0.35 µm to 0.5 µm) moved it little, which points at the PMOS loads rather than the pair.
- The op-amp is sized for c1 = 1. The scaled loop needs c1 = 0.636, a first integrating capacitor 1.57 times larger, so the op-amp must be sized again for that load when the integrator cell is built.
- The bench load is the trim code that the rule picks from the kit's R and C. The modulator's benches will pick it from a calibration, and the first integrator's real load then replaces the ideal one.
- The bias current comes from an ideal source in the testbenches, swept over 7, 10 and 13 µA.
- The bandwidth at 7 µA and the slew rate are not met (sections above).
- No row checks the common-mode loop's phase margin, and the slew bench is the only large-signal check.
