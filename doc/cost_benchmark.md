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

The integrators run without a loop, so nothing corrects their slow drift. The Thue-Morse words keep three ideal integrators bounded, because the sum, first and second moments of each word are zero. A real op-amp still leaves a small offset in the second integrator each word, and without the leak resistors the third integrator ramped into a rail within 2 µs. The leak pole is near 2 MHz, far below the clock. For the same reason the tone is kept small, since the chain turns a slow input into a growing ramp.

| Step control | `tran` line | Note |
|---|---|---|
| 50 ps limit | `tran 50p SPAN 0 50p` | |
| 200 ps limit | `tran 200p SPAN 0 200p` | |
| Truncation error alone | `tran 0.5n SPAN` | ngspice still holds the step below the print step when no limit is given, so 0.5 ns is the ceiling |

| Netlist | Source | Made by |
|---|---|---|
| schematic | `build/ctdsm/ota/ota.spice` | `make schematic` (xschem) |
| signoff | `build/extracted/ota.spice` | `signoff extract signoff/ctdsm.toml ota`, one device per finger |
| merged | `build/ctdsm/ota/ota_merged.spice` | `bin/suksize extract`, Magic's flat extraction with parallel devices merged |

The wall time is read around the ngspice process, so it includes parsing and the operating point, about 1 s for the schematic and 4 s for signoff's netlist. The per-finger netlist runs 0.25 µs and the schematic at the 50 ps limit runs 2 µs, so that no run takes more than a few minutes. Every run ends in a failure if it takes more than 600 s.

## Results

Run of `make cost` at commit 196f08a. The merged netlist of this run came from a Magic script of the same method (flatten, `extract all`, `ext2spice merge aggressive`, `cthresh 0`), because `bin/suksize extract` was not yet on this branch.

| Netlist | Devices per op-amp | Step control | Span (µs) | Time points | Wall (s) | s per simulated µs |
|---|---|---|---|---|---|---|
| schematic | 26 | 50 ps limit | 2 | 40568 | 150.6 | 75.3 |
| schematic | 26 | 200 ps limit | 5 | 26975 | 109.2 | 21.8 |
| schematic | 26 | truncation error alone | 5 | 12381 | 54.7 | 10.9 |
| signoff | 323 | 50 ps limit | 0.25 | 5071 | 156.0 | 624 |
| merged | 42 | 200 ps limit | 5 | 26975 | 250.0 | 50.0 |
| merged | 42 | truncation error alone | 5 | 12381 | 122.2 | 24.4 |

The extracted netlists also hold the wiring capacitance (156 capacitors in signoff's, 202 in the merged one), and the merged netlist costs about twice the schematic per time point. Dropping the 50 ps limit for truncation-error control alone saves a factor of seven on the schematic. Only the schematic with truncation-error control meets the 12 s budget, and the merged netlist with it is twice over.

| Netlist | Read at | Largest difference, 200 ps limit against truncation error (mV) |
|---|---|---|
| schematic | every clock edge | 0.006 (x1n) |
| schematic | every time point of both runs | 0.92 (x1n) |
| merged | every clock edge | 213 (x3p) |
| merged | every time point of both runs | 220 (x3n) |

The comparison reads the six integrator outputs of both runs, each interpolated linearly to the other's time points. On the schematic the two controls agree at the clock edges, where the quantizer samples. The 0.9 mV between them lies 0.8 ns after a DAC edge, where the op-amp is still settling and the 0.5 ns steps resolve the waveform less finely.

The merged comparison is not a measure of step control. With either extracted netlist the third op-amp's output common mode starts to wander at about 1.5 µs and by 2.5 µs oscillates at about 13 MHz between 0.43 V and 1.38 V, while its tail node falls to about 20 mV in each cycle. The two runs meet it at different phases. Signoff's netlist and the merged one give the same second and third integrator waveforms to within 7 µV over 3.5 µs (truncation-error control), and the merged netlist with its capacitors removed does not oscillate, so the wiring capacitance causes it. The schematic does not oscillate in 5 µs. This is a finding on the op-amp's common-mode loop, not on the benchmark, and it also makes the merged cost figures those of a block in a large-signal oscillation.

## Machine

The run used one thread on a machine with 8 cores (AMD EPYC), shared with other jobs. The load average over 1, 5 and 15 minutes was 3.71, 2.46 and 2.77 before the runs and 2.64, 2.71 and 2.90 after them. Earlier runs of nearly the same decks (a weaker leak) at a load near 7 differed from these by up to 20 %, so we treat the figures as good to about that.
