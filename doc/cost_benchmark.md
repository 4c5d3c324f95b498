# Transient cost benchmark

The modulator's transient budget is 12 s of wall time per simulated µs for the whole block, on one ngspice thread. We measure what three active-RC integrators built around the op-amp cost at that rate, for each netlist of the op-amp and for three kinds of step control. `make cost` runs the benchmark and writes `build/ctdsm/cost/cost.md`. It is not part of `make test`, and no test depends on its timing.

## Testbench

The deck is written by `bin/suksize cost` (`lib/suksize/cost.tcl`). Every value below that comes from the design is read from `designs/ctdsm.tcl` when the deck is written, so a resized op-amp needs no change here.

- Three fully differential integrators in a chain, each an op-amp instance with its own 10 µA bias sink at IBN (`ota ota ibias`). VDD is 1.62 V and VCM is 0.8 V, the midpoint of `vrefp` and `vrefn`.
- The first integrator takes the DAC through `r_dac` and a tone through `r_in`. The second and third take the previous outputs through `r_next`. All three are 50 kΩ, drawn as `res_xhigh_po` bars with the kit's model.
- The integrating capacitors are `cap_mim_m3_1`. The first has the capacitance that the trim rule picks at the corner (code 5, 437.9 fF). The second and third have twice that, and each of their capacitors has a leak resistor of 2 × `r_next` across it.
- The DAC is an NRZ pattern at 64 MHz between 0.4 V and 1.2 V on each side (`vrefn`, `vrefp`), with 50 ps edges. It is made of 8-clock Thue-Morse words, each with a pseudo-random sign from a fixed seed (7), so every run sees the same pattern.
- The tone is 1 MHz (`fs / (2 osr)`) at 1 mV differential peak, in cosine phase.
- Models are ss with nominal R and C, at 125 °C. They are composed from the kit's pieces as in `lib/suksize/spice.tcl`.
- `.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7`, which are ngspice's defaults, written out. Each run has its own folder and a `.spiceinit` with `num_threads=1`.
- For the operating point `.ic` holds the inputs and outputs of every op-amp at VCM, and they are released at time zero, so every integrator starts empty.

The integrators run without a loop, so nothing corrects their slow drift. The Thue-Morse words keep three ideal integrators bounded, because the sum, first and second moments of each word are zero. With real op-amps the second integrator still gathers a slow offset over the words, and without the leak resistors the third integrator ramped into a rail at about 2.6 µs. The leak pole is near 2 MHz, far below the clock. For the same reason the tone is kept small, since the chain turns a slow input into a growing ramp.

| Step control | `tran` line | Note |
|---|---|---|
| 50 ps limit | `tran 50p SPAN 0 50p` | |
| 200 ps limit | `tran 200p SPAN 0 200p` | |
| Truncation error alone | `tran 0.5n SPAN` | ngspice still holds the step below the print step when no limit is given, so 0.5 ns is the ceiling |

| Netlist | Source | Made by |
|---|---|---|
| schematic | `build/ctdsm/ota/ota.spice` | `make schematic` (xschem) |
| signoff | `build/extracted/ota.spice` | `signoff extract tests/cases/extract_signoff.toml ota`, signoff's own extraction with one device per finger |
| merged | `build/ctdsm/ota/ota_merged.spice` | `bin/suksize extract`, Magic's flat extraction with parallel devices merged |

With `signoff/ctdsm.toml`, `signoff extract` now writes the project's merged netlist to the same path, so the benchmark takes the configuration without `extracted` and refuses a file whose first line says it is the project's. Every netlist is copied into `build/ctdsm/cost/` before the first run.

The wall time is read around the ngspice process, so it includes parsing and the operating point, about 1 s for the schematic and 3 s for signoff's netlist. The per-finger netlist runs 0.25 µs and the schematic at the 50 ps limit runs 2 µs, so that no run takes more than a few minutes. Every run ends in a failure if it takes more than 600 s.

## Results

Run of `make cost` at commit 97f09ac.

| Netlist | Devices per op-amp | Step control | Span (µs) | Time points | Wall (s) | s per simulated µs |
|---|---|---|---|---|---|---|
| schematic | 28 | 50 ps limit | 2 | 40568 | 99.7 | 49.8 |
| schematic | 28 | 200 ps limit | 5 | 26975 | 85.6 | 17.1 |
| schematic | 28 | truncation error alone | 5 | 12381 | 42.0 | 8.4 |
| signoff | 239 | 50 ps limit | 0.25 | 5071 | 100.5 | 402 |
| merged | 44 | 200 ps limit | 5 | 26975 | 192.0 | 38.4 |
| merged | 44 | truncation error alone | 5 | 12381 | 81.1 | 16.2 |

The extracted netlists also hold the wiring capacitance (161 capacitors in signoff's, 204 in the merged one), and the merged netlist costs about twice the schematic per time point. Truncation-error control alone takes less than half the time of the 200 ps limit and a sixth of the 50 ps limit. Only the schematic with truncation-error control meets the 12 s budget. The merged netlist with it is 35 % over, and with the 200 ps limit three times over.

All six outputs stay in the linear range in every run. On the merged netlist with truncation-error control the differential outputs span ±0.50 V, −0.18 to +0.23 V and −0.08 to +0.18 V for the three integrators, and no output common mode moves more than 21 mV from VCM in any run.

| Netlist | Read at | Largest difference, 200 ps limit against truncation error (mV) |
|---|---|---|
| schematic | every clock edge | 0.004 (x1p) |
| schematic | every time point of both runs | 1.2 (x1n) |
| merged | every clock edge | 0.18 (x3p) |
| merged | every time point of both runs | 1.1 (x1n) |

The comparison reads the six integrator outputs of both runs, each interpolated linearly to the other's time points. At the clock edges, where the quantizer samples, the two controls agree within 0.2 mV. The difference of about 1 mV between edges lies within a nanosecond after a DAC edge, where the first op-amp is still settling and the 0.5 ns steps resolve the waveform less finely.

An earlier run on the op-amp before the common-mode sense capacitors CSA and CSB were added (commit 196f08a) found the third op-amp's output common mode oscillating at about 13 MHz between 0.43 V and 1.38 V from about 2.5 µs on, with both extracted netlists and not with the schematic. Removing the wiring capacitors from the merged netlist removed it. With CSA and CSB in place it is gone.

## Machine

Every run used one thread on a machine with 8 cores (AMD EPYC), shared with other jobs. The load average over 1, 5 and 15 minutes was 2.76, 2.08 and 2.02 before the runs and 1.07, 1.83 and 2.04 after them. The run before it (commit ceef332, the same decks and netlists except the per-finger one) took 42 % longer for the schematic at the 50 ps limit and between 2 % less and 26 % more for the other rows, so we treat the figures as good to about that.
