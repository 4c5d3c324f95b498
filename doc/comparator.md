# Clocked comparator

The comparator is the modulator's single-bit quantizer, and it also times the DAC. It samples the summing node on the rising clock edge and hands the decision to a flip-flop that changes the DAC drive on the falling edge, so the loop delay is half a period by construction and does not follow the latch's speed over corners.

The signal passes through five blocks, all in `lib/suksize/cells/comparator.tcl`:

- a clock buffer (C1, C2) that makes the internal clock `ck` and its complement `ckb` from CLK;
- a resistively loaded preamplifier, an NMOS pair (M1A, M1B) in weak inversion on a tail (MT) mirrored from the IBN diode (MB), with `res_xhigh_po` loads (RA, RB), which keeps the latch's kickback away from the summing node;
- a StrongARM latch: input pair L1A and L1B on the clocked tail L0, cross-coupled NMOS L2A and L2B and PMOS L3A and L3B, and reset switches S1 to S4 on the outputs and the internal nodes;
- an inverter on each latch output (I1, I2) and an SR latch of two NOR gates (N1, N2), which holds the decision while the latch resets;
- a master-slave flip-flop on the falling edge (F1 to F6, keepers K1 and K2) whose slave writes both of its nodes through transmission gates, with output inverters QN/QP and QBN/QBP that drive the DAC switch gates.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | summing node, common mode at VCM = 0.8 V |
| CLK | input | 64 MHz clock; decides on the rising edge |
| IBN | input | 10 µA bias within ±30 %, sunk |
| Q, QB | output | decision, complementary, changing after the falling edge; Q is high when INP is above INN |

The inverters between the latch and the SR latch were added when an SR latch wired straight to the latch outputs loaded the two outputs differently with the stored state, and the cell then kept its previous decision on every 1 mV cycle.

## Sizing

`bin/suksize size designs/ctdsm.tcl comparator` sizes the cell from the gm/ID tables and the design's `comparator` section, then simulates `cmp_tran` on the schematic at ss and ff, −40 °C and 125 °C, at 7 µA and 13 µA, and refuses a sizing that decides any cycle wrong.

- The bias unit is drawn for a gm/ID of 18 at L = 1 µm at ss, −40 °C, 1.62 V, five units for IBN and eight for the tail, so the tail carries 1.6 times IBN.
- The preamplifier pair is at L = 0.15 µm and 22 S/A. The small pair keeps the summing node's capacitance low, and a pair at L = 0.5 µm with a 128 kΩ load recovered from a full-scale decision so slowly that a 1 mV input one cycle later was read with the wrong sign. The loads are set for a gain of 6 at tt, 27 °C (6.6 measured by an operating point), and the sizer refuses loads that would put the latch's input below the 1.0 V headroom at 1.3 times the tail current.
- The latch's cross-coupled NMOS width is solved for a regeneration time constant of 60 ps at ss, −40 °C, 1.62 V, with τ = C/(gm_n + gm_p) from the tables at the metastable point (every node at VDD/2), the PMOS 1.5 times as wide and 15 fF of fixed load on each node, which is about what the extraction shows. A target below the devices' own C/gm (13 ps there) is refused. Each of the input pair's two fingers is as wide as a cross-coupled NMOS, and the clocked tail is as wide as both fingers together.
- Each driver of a long net (clock buffer, slave latch, SR latch and isolation inverters) is sized for a fanout of 4 on its gates plus 45 fF of wiring, and each output inverter for a fanout of 6 on 100 fF of DAC switch gates plus the wiring. Most of them reach the 5 µm finger limit.

The cell has 53 transistors and two resistors. Its merged extraction has 55 devices and 678 fF of wiring.

## Layout

The floorplan stacks the bias row, the preamplifier's cross-quad with dummies (M1A, M1B, MD1), the load resistors, the latch input pair's cross-quad with dummies (L1A, L1B, MD2), the latch's NMOS and PMOS rows, and the logic above them. The latch's two rows are series rows whose second half is drawn mirrored. Each run of PMOS rows has its own n-well and n-tap ring, three in this cell, inside a p-tap ring to VSS, and the guard-ring rule passes on all four rings.

The latch's offset follows small differences of wiring capacitance between its two halves. The first layout had 2.5 fF more on one internal node than on the other, and the comparator read about 9 mV of input offset. The cell's wiring hints therefore set `balance`, and the layout engine then

- takes the nets of each mirrored pair (pa/pb, xp/xn, outp/outn, r/s, d/db, m2/m3, s1/s2, Q/QB) to trunks at equal distances from the two sides of the cell,
- runs every track of an unpaired net (ck, ckb, cs, the supplies) on over the right column as well, so that it crosses both halves' trunks alike, and
- orders the tracks of each channel so that the two nets of a pair lie at equal distances from its middle.

With these, the latch's output nodes carry 17.4 fF and 18.0 fF and the threshold without mismatch is 0.7 mV to 3.8 mV over the rows' conditions. Inner nets are labelled on their tracks, so the merged extraction keeps the schematic's names and the benches can probe them.

## Rows

The rows are held in `signoff/ctdsm.parts.toml` on the merged extraction at the three locked corners, each at −40 °C and 125 °C, 1.62 V and 1.98 V, and 7, 10 and 13 µA.

| Row | Limit | Reason |
|---|---|---|
| `cmp_decide` | ≤ 3.9 ns | rising edge to the SR latch settled for a 1 mV input; a quarter period leaves half the high phase to the flip-flop's setup |
| `cmp_right` | 8 of 8 | a full-scale decision, then alternating ±1 mV inputs after full-scale decisions of the other sign, each right at the flip-flop: resolution and no memory from the last cycle |
| `cmp_kick` | ≤ 1 mV | kickback left at the summing node at the next decision, through 32 kΩ a side; below the input the comparator must resolve |
| `cmp_dac_delay` | ≤ 0.78 ns | falling edge to Q and QB at half supply with 100 fF each; 0.05 Ts of extra loop delay (below) |
| `cmp_current` | ≤ 200 µA | the plan's 0.2 mA for the preamplifier and latch, held here on the whole cell with its bias |
| `cmp_kick_peak` (stretch) | ≤ 1 mV | peak kickback round either clock edge |
| `cmp_threshold` (stretch) | within ±5 mV | threshold without mismatch, the layout's own offset |
| `cmp_offset` (stretch) | within ±5 mV | threshold over 6 mismatch samples at tt |

The summing node's source resistance is the four summing resistors in parallel, 100 kΩ for a1 = 1.250 and the others in the ratio of the scaled coefficients (doc/trim_study.md), which gives 32 kΩ a side. The bench puts 20 fF on each summing node.

The DAC delay limit comes from the loop. The loop is synthesised for a delay of exactly 0.5 Ts, and the flip-flop's clock-to-output time comes on top of it. In the exact time-domain model at α = 1, an extra 0.18 Ts (2.81 ns) costs at most 1 dB of SQNR at −6 dBFS and keeps the maximum stable input at −3 dBFS, and 0.19 Ts loses more than 1 dB. At the fast end of the operating range (α = 1.104) the loop keeps −3 dBFS only up to about 0.05 Ts, and 0.10 Ts loses it. `tests/comparator_loop.test` holds both ends.

## Testbenches

`cmp_tran` first finds the comparator's threshold by bisection. Each of 11 steps is a fresh run to the first falling edge at one input, read at Q, over ±50 mV. It then runs the pattern about that threshold: two warm-up clocks, then +400 mV, −1 mV, +1 mV, −1 mV, −400 mV, +1 mV, −1 mV, +1 mV. Each input moves 1 ns after a rising edge and holds until 1 ns after the next one, so the summing node has 14.6 ns to settle. The bench prints

- `t_decide_ns`, the latest crossing of VDD/2 by either SR latch output after the rising edge, over the 1 mV cycles whose decision changes;
- `right`, the cycles whose Q three quarters of a period after the falling edge has the input's sign;
- `t_dac_ns`, the latest crossing by Q or QB after the falling edge, over the edges where the decision changes;
- `residue_mv`, the difference between the summing node and its source 50 ps before each rising edge;
- `kick_mv`, the largest excursion of the summing node from 0.3 ns before a clock edge to 0.9 ns after a rising edge or 1.5 ns after a falling edge;
- `i_supply_ua`, the mean current from VDD over the eight pattern clocks, IBN's included;
- `vos_mv`, the threshold.

`cmp_offset` runs the same bisection alone, for the mismatch samples.

An SR latch output and Q are probed inside the cell (`v(xdut.d)`), which the labels on inner nets allow on the extraction.

## Results

Signoff run of `signoff/ctdsm.toml` at commit bba3598, on the merged extraction, 36 conditions:

| Row | Worst | Where | Range |
|---|---|---|---|
| `cmp_decide` | 1.39 ns | ss_hot, −40 °C, 1.62 V, 7 µA | 0.56 to 1.39 ns |
| `cmp_right` | 8 | every condition | |
| `cmp_kick` | 0.69 mV | ff_cold, 125 °C, 1.98 V, 7 µA | 0.20 to 0.69 mV |
| `cmp_dac_delay` | 0.52 ns | ss_hot, −40 °C, 1.62 V, 10 µA | 0.24 to 0.52 ns |
| `cmp_current` | 143 µA | ff_cold, 125 °C, 1.98 V, 13 µA | 85 to 143 µA |
| `cmp_kick_peak` (stretch) | 9.9 mV, missed | tt, −40 °C, 1.98 V, 13 µA | 7.1 to 9.9 mV |
| `cmp_threshold` (stretch) | 3.8 mV, met | ss_hot, 125 °C, 1.98 V, 7 µA | 0.7 to 3.8 mV |
| `cmp_offset` (stretch) | 13.8 mV, missed | tt, sample 6 | −10.9 to 13.8 mV |

On the schematic the decision takes 0.32 ns to 0.80 ns and the DAC delay 0.14 ns to 0.27 ns (`build/ctdsm/comparator/sizing.md`), so the wiring doubles both. The extraction's internal nodes carry about 15 fF of wiring each, against a few femtofarads of device capacitance.

## Checks of the measurements

- A stand-in subcircuit of ideal sources with edges at set times (`tests/comparator.test`) reads back the decision and DAC delays within 2 ps, picks the later of two unequal delays in either order and in either output, leaves a slow full-scale decision out of `t_decide_ns`, counts one wrong decision as 7 right, reads a steady 1 µA into INP as 32 mV of residue (1 µA times 32 kΩ), and voids the run when a latch never decides.
- The decision and DAC delays of `cmp_tran` at tt on the schematic equal a Tcl reading of the same waveforms within 3 ps (455.6 ps against 455.1 ps, and 190.0 ps against 190.0 ps).
- A second bench on the schematic, one decision after a full-scale one, timed with trig and targ from the clock, gives 0.455 ns and 0.166 ns against 0.456 ns and 0.190 ns from `cmp_tran`.
- The latch's time constant from decisions at 0.1 mV and 1 mV (τ ln 10 between them) is 41 ps at tt, 27 °C on the schematic, against 15 ps from C/(gm_n + gm_p) of the tables at VDD/2 with the node's gate loads. The estimate leaves out the source degeneration of the cross-coupled NMOS by the input pair, and with the PMOS alone it is 64 ps. The case stays in as a listed miss (`tests/misses.txt`).

## Open points

- The rows for resolution and memory are taken about the comparator's own threshold, which the bench finds first. The threshold itself is a stretch row. In the loop a quantizer offset is a DC term behind the loop filter's gain.
- The mismatch offset over 6 samples is −10.9 mV to 13.8 mV, from the small preamplifier pair (1.52/0.15 µm, two fingers a side). A larger pair slowed the summing node and the preamplifier's recovery.
- The peak kickback is 7 mV to 10 mV. It has settled to below 0.7 mV at the next decision.
- ngspice drops the temperature coefficients of `res_xhigh_po`, so the preamplifier loads do not move with temperature in any run. The kit's coefficients would make them 1.17 times larger at −40 °C and 0.78 times at 125 °C.
- The summing network's source resistance, its 20 fF node capacitance and the 100 fF of DAC switch gates are the bench's assumptions until those cells exist.
- The loop's excess delay is still exactly 0.5 Ts. The tool does not yet add the simulated DAC delay to it.
- The comparator's noise is not simulated.
