Design review of the plan
=========================

The plan was broken on concrete cases before any design work, and a second set of cases
was read from the plan and the specification later. Each case is listed once with its
severity, what was done about it, and the test or run that covers it. A case whose part
is not built yet names the rule that the part must follow, and the part stands open in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Full scale was twice what the DAC can balance: with references at VCM ± 0.2 V the
       −6 dBFS bench tone was 0 dBFS of the loop.
     - serious
     - Full scale is (VREFP − VREFN)·Rin/Rdac with references at VCM ± 0.4 V, and every bench
       amplitude is derived from it.
     - Not built yet: the bench-writer test of the −6 dBFS amplitude and the ``sndr`` and
       ``msa`` rows come with the modulator benches.
   * - 2. A DC offset spread by the Hann window into bin 1 was counted as in-band noise.
     - serious
     - The noise sum starts at bin 3 and the offset is printed as ``offset_mv``.
     - ``tests/reference/test_spectrum.py`` (a bitstream with a DC offset of 1 % of full
       scale against numpy) and ``tests/sim.test`` (``spectrum-offset``). The
       ``sndr_mismatch`` row comes with the modulator.
   * - 3. With the clock stopped the held DAC bit rails the first integrator, so the
       calibration ramps read zero.
     - serious
     - Two input steps of ±1.5 times full scale, one ramp rising and one falling.
     - Not built yet: the calibration bench at both held DAC states.
   * - 4. The CI and release simulation budgets did not close.
     - serious
     - Short records in CI, one ``msa`` step, 6 mismatch samples, 5 bandgap corners, and a
       timed first record before the budget is relied on.
     - In part: CI with the op-amp alone took 183 s on 2 cores (``doc/ota.md``). The record
       cost of the extracted modulator is not measured yet.
   * - 5. The bandgap was signed off without mismatch, although one sigma of op-amp offset
       moves VREF by 2.2 %.
     - serious
     - Locked ``vref_mismatch`` row over 8 samples, op-amp pair sized for 0.5 mV.
     - Not built yet: the ``vref_mismatch`` row.
   * - 6. The compensation-path fault could not be caught through ``msa``.
     - moderate
     - Integrator outputs labelled in the top cell, runs of equal bits read, fault tried once.
     - Not built yet: the ``eld_path_opened`` fault entry.
   * - 7. The guard-ring rule was planned in Python.
     - moderate
     - The rule is written in Magic Tcl (``rules/guard_rings.tcl``) with the same four cases.
     - ``tests/guard.test`` (ring as drawn, a gap, no ring, a side without contacts, a missing
       or garbled layout) and ``make guard`` on every cell in ``make test``.
   * - 8. No headroom for the op-amp input pair at ss, −40 °C and 1.62 V.
     - moderate
     - NMOS pair in weak inversion, a saturation check of every transistor in the sizer,
       and an operating-point test.
     - ``tests/ota_op.test`` at ss, −40 °C, 1.62 V, the sizer's table check, and the op-amp
       rows at −40 °C and 1.62 V in ``signoff/ctdsm.parts.toml``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. An NMOS pair into an NMOS common-source second stage runs out of Vds at ff,
       125 °C, 1.98 V, a corner that no check visited.
     - moderate
     - Held in part. An operating point of a 100/0.5 µm pair at 15 µA with its drain held at
       a second-stage Vgs left 78 mV to 196 mV of Vds − Vdsat for second-stage densities of
       0.5 to 2.5 µA per square, not the 0 to 0.1 V of the case, and the margin shrinks toward
       the limit as the second stage goes into weak inversion. The op-amp now has a PMOS
       common-source second stage, which leaves the pair 666 mV at that corner.
     - ``tests/ota_op.test`` at ff, 125 °C, 1.98 V, the sizer's table check at that corner,
       and the op-amp rows at 125 °C and 1.98 V.
   * - 2. The start-up row passes when the bandgap settles in its low-current state.
     - serious
     - The ``startup`` bench must fail unless VREF ends between 1.182 V and 1.218 V, and
       times the settling only after that.
     - Not built yet: listed under ``suksize:cell:bandgap``.
   * - 3. Bank switches are never simulated on at ss, −40 °C, 1.62 V with low RC.
     - serious
     - Switches sized for a pole above 5·fs at that corner, with their fingers rounded up.
       A project configuration at ss, −40 °C, 1.62 V with low and typical RC, held to the
       ``sndr`` and ``msa`` limits.
     - The integrators' ``_switch_pole`` and ``_bank`` rows, which CI's ss corner runs at
       −40 °C with every unit in, and ``bench-cold`` in ``tests/integrator.test`` on every
       build. The project configuration is not built yet: listed under ``suksize:cell:ctdsm``.
   * - 4. The SNDR rows contain no thermal or flicker noise.
     - serious
     - ``.noise`` of the extracted first integrator and preamplifier at each corner,
       referred to the input, integrated over the band and added to every SNDR figure.
     - Not built yet: listed under ``suksize:cell:ctdsm``. The op-amp's own noise at 1 MHz
       is a row now.
   * - 5. The trim code can only be found through nets that are not ports.
     - serious
     - A calibration that uses ports only, and a bench that runs that same procedure.
     - Not built yet: listed under ``suksize:cell:ctdsm``.
   * - 6. The bandgap supplied no VCM, VREFP, VREFN or bias current that the modulator can use,
       and a PTAT bias would run from 0.57 to 2.0 times nominal.
     - serious
     - The reference block buffers VREF into a ladder for VREFP, VCM and VREFN and makes the
       bias as VREF/R. The op-amp's benches now take VCM as a fixed 0.8 V at every supply, and
       its rows are repeated at 7 µA and 13 µA of bias.
     - The op-amp's ``_bias`` rows in ``signoff/ctdsm.parts.toml`` and ``tests/ota_op.test``
       at VCM = 0.8 V and both bias ends. The ladder and bias rows and the joint ``sndr`` run
       are not built yet (``suksize:cell:bandgap``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. With two calibration steps, a first step that aids the held DAC gives no ramp, so
       about half the corners and samples would void their runs.
     - serious
     - Three steps (+, −, +), the first parking the integrator on a known rail.
     - Not built yet: the calibration bench at both held bits, under ``suksize:cell:ctdsm``.
   * - T2. The noise deck's integrator has no DC operating point and reads 21.6 dB too much
       noise.
     - serious
     - A 1 MH inductor across each integrating capacitor in the noise deck alone, with an
       operating-point print that fails when a device leaves saturation.
     - Not built yet: the ``sndr`` bench's noise step, under ``suksize:cell:ctdsm``.
   * - T3. The CI budget did not close at 15 s per simulated µs.
     - serious
     - 12 s/µs, the compensation-path fault caught through ``lvs`` in CI, one ``msa``
       step-down, cells signed off on a merged extraction.
     - In part: the op-amp is signed off on its merged Magic extraction, and
       ``doc/cost_benchmark.md`` records the three-integrator transient. The first timed
       record of the extracted modulator is not made yet.
   * - T4. The calibration ramps measure R·C1 plus (1 + Rin/Rdac)/ωu, and the fast ramp is near
       the first stage's slew rate.
     - moderate
     - The trim rule works on the effective time constant, and each op-amp has a slew-rate row.
     - In part: the ``ota_slew`` row and bench, met on the merged extraction since the
       class-AB op-amp (fourth review, below). The effective time constant in the rule and the
       bench check against it are not built yet (``suksize:cell:ctdsm``).
   * - T5. A PTAT bias cannot meet a ±30 % window.
     - moderate
     - IBIAS is made as VREF/R on ``res_high_po``, and the cells are checked at 7 µA and 13 µA.
     - In part: the op-amp's ``_bias`` rows. The reference block's IBIAS row is not built yet
       (``suksize:cell:bandgap``).

Loop stage
----------

The plan's loop figures were recomputed when the loop stage was built (``doc/loop.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan's CIFF coefficients for a 0.5 Ts delay give a3 = 0.041, which is the
       undelayed value (0.0405). With the delay the loop needs a3 = 0.0398, and a1 and a2 are
       0.001 lower than planned.
     - minor
     - The design file no longer carries the planning coefficients, and the loop stage
       computes them from the NTF.
     - ``tests/reference/test_loop.py`` (CIFF coefficients against scipy within 1e−6) and
       ``tests/loop.test`` (``command-ctdsm``).
   * - The plan takes the Persian paper's printed H(s) as mapped from its printed NTF. It was
       mapped from the paper's L(z), which does not follow from that NTF, and its expanded
       constant 0.692 is a slip for 0.914.
     - minor
     - Printed values are listed beside their recomputations, and none is a pass mark. The
       delay compensation is checked on the printed H(s), where the paper's equations
       (5) to (8) start.
     - ``doc/persian_check.md``, rebuilt and compared by sign-off, and
       ``tests/reference/test_loop.py``.

Time-domain loop and trim study
-------------------------------

These cases came up when the time-domain loop and the trim study were built
(``doc/time_domain.md``, ``doc/trim_study.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan scales the states at the worst residual of the trim, but a code set at one
       temperature drifts with the resistors. With the states scaled at the residual ends
       alone (and the rule of the next case), a study run found that 2 °C of warming took
       the loop out of its range.
     - serious
     - The states are scaled over the operating range of α, the residual followed through a
       40 °C calibration window, and the largest peak at −3 dBFS fills 0.9 of the range. The
       study refuses a design whose operating range is not stable at −3 dBFS.
     - ``doc/trim_study.md`` (tolerated rise 52 °C), rebuilt and compared by sign-off, and
       ``tests/study.test`` (``trim-refused`` with a 120 °C window).
   * - Rounding the trim code to the nearest unit leaves the integrators up to 10 % fast
       (α = 1.103 at hh), while slow integrators only lose SQNR. With that rule and the states
       scaled at the residual ends, the loop left its range at α = 1.125 at −3 dBFS and a
       code held for only 7 °C of warming.
     - serious
     - The rule takes the smallest capacitance that is not below the one needed, so α stays
       at most 1 (0.826 to 0.999 over the corners). The testbenches' control scripts use the
       same rule.
     - ``tests/trim.test`` (``code-never-fast``, ``bench-code-nominal`` at tt and 27 °C,
       where the two rules differ).
   * - Scaled for its range, the first integrator needs c1 = 0.636, a capacitor 1.57 times
       larger than the 0.3125 pF that the op-amp is sized and signed off with.
     - moderate
     - None yet. The integrator cell takes the scaled gains, and the first op-amp must then
       be sized for the larger load.
     - Not built yet: listed under ``suksize:cell:integrator``.
   * - The plan gives the R·C spread as 0.59 to 1.50. From the kit's model parameters,
       including the MiM edge growth, it reaches 1.546 at hh and −40 °C, above the bank's
       top ratio of 1.5.
     - minor
     - None needed. Code 0 leaves α = 0.97 there, inside the residual range.
     - ``doc/trim_study.md`` and ``tests/study.test`` (``rc-ratio-hand``).
   * - The plan's −73.5 dBFS quantization-noise item is 1.2 dB low. The loop's in-band
       quantization noise at −6 dBFS is −72.3 dBFS over 65,536 samples.
     - minor
     - None needed. The budget's total moves from −69.2 dBFS to −68.7 dBFS, about 62.7 dB
       SNDR at −6 dBFS against the 50 dB limit.
     - ``doc/time_domain.md``.

Merged extraction, bias range and slew rate
-------------------------------------------

These cases came up when the op-amp was moved onto its merged extraction and held at the
new common mode and bias range (``doc/ota.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 7 µA of bias the op-amp's unity-gain frequency falls to 65 MHz at 125 °C, and every
       sizing tried that reached 96 MHz there drew more than 400 µA at 13 µA or missed another
       row.
     - serious
     - The class-AB op-amp of the fourth review (below), with the integrator's own load on
       the output.
     - ``ota_ugb_bias``, met on the merged extraction.
   * - A weak-inversion pair slews at its unity-gain frequency over gm/ID, 24 to 56 V/µs
       against the 49 V/µs that the first integrator's steepest output asks.
     - serious
     - The class-AB op-amp of the fourth review (below).
     - ``ota_slew``, met on the merged extraction.
   * - The output CMFB's sense resistors and the sense net's wiring put a pole near 16 MHz
       into the common-mode loop. On the extraction a large step at ss, −40 °C, 13 µA rang
       for tens of nanoseconds and recovered at 7 V/µs.
     - serious
     - 0.1 pF MiM capacitors across the sense resistors.
     - ``ota_slew`` at ss_hot, −40 °C, 13 µA (56 V/µs). No row checks the common-mode loop's
       phase margin itself.
   * - The DC bench copied each output to an input through an ideal source, so a railed
       output drove the pair out of its input range. Under ``ngbehavior=hsa`` 2 of 100
       mismatch samples settled railed after the trim alter (vos 1.5 V and 1.8 V).
     - moderate
     - The copy is limited to 0.3 V about VCM.
     - ``tests/extract.test`` (``extract-3.6``, 20 samples on both netlists).
   * - gmin stepping found false operating points after the trim alter: both outputs at
       −0.62 V in the slew bench at ff, −40 °C, 1.62 V, and OUTP at 2.69 V for mismatch
       sample 11 at tt.
     - moderate
     - Source stepping instead of gmin stepping, after 500 direct iterations.
     - ``ota_slew`` at that corner and ``tests/extract.test`` (``extract-3.6``).
   * - ``set ngdebug=0`` in every run folder's ``.spiceinit`` turned ngspice's debug output on,
       7.7 GB for one sizing, and filled the disk.
     - moderate
     - The setting is gone.
     - None automatic; the size of a sizing's run folders (4 MB) was read once.

The comparator
--------------

These cases came up while the comparator was sized, drawn and moved onto its merged extraction
(``doc/comparator.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An SR latch of NAND gates wired straight to the StrongARM outputs loaded the two outputs
       differently with the stored state, and the cell kept its previous decision on every
       1 mV cycle after a full-scale one.
     - serious
     - An inverter on each latch output and an SR latch of NOR gates behind them.
     - ``cmp_right`` at every corner, bias and supply.
   * - The first layout put 2.5 fF more wiring on one internal node of the latch than on the
       other, and the extracted comparator read a 9 mV input as the wrong sign. A later one
       coupled the clock 1.2 fF more to one output, and the threshold moved to 25 mV at ss,
       125 °C, 1.98 V, 7 µA.
     - serious
     - Balanced wiring in the layout engine: paired nets on mirrored trunks, unpaired tracks
       run over both columns, pairs placed symmetrically in each channel. The threshold is now
       0.7 mV to 3.8 mV.
     - ``cmp_right`` and the stretch row ``cmp_threshold``; ``tests/layout.test``
       (``balanced-*``).
   * - With a preamplifier pair at L = 0.5 µm and a 128 kΩ load, the preamplifier recovered
       from a full-scale decision with a time constant of about 3 ns, and a 1 mV input one
       clock later was decided with the wrong sign.
     - serious
     - A pair at L = 0.15 µm, 1.6 times IBN in the tail and loads for a gain of 6 at tt.
     - ``cmp_right``; the mismatch offset grew to 13.8 mV, which the stretch row
       ``cmp_offset`` shows.
   * - The merged extraction's internal nodes carry about 15 fF of wiring each. With unit-size
       logic the DAC delay was 2.8 ns at ss, −40 °C, 1.62 V, against 0.78 ns.
     - serious
     - Drivers of long nets sized for 45 fF of wiring at a fanout of 4, and the latch for
       15 fF of fixed load.
     - ``cmp_dac_delay`` and ``cmp_decide``.
   * - Only one n-well was drawn in a cell with several runs of PMOS rows. The guard-ring rule
       failed the fourteen PMOS devices outside it.
     - serious
     - The layout engine draws a well and an n-tap ring for each run of PMOS rows.
     - ``make guard`` on the comparator.
   * - ``suksize::spice::fault`` matched ``^(Error|ERROR)\b``, where ``\b`` is a backspace in
       Tcl's regular expressions, so an ngspice line starting with ``Error:`` never voided a
       run. A failed measure that later lines used left a figure out without failing the run.
     - serious
     - ``\y``, the word boundary.
     - ``tests/spice.test`` (``spice-measure-error``, ``spice-fault-line``) and
       ``tests/comparator.test`` (``stand-in-no-decision``).
   * - ngspice parses nested function calls in a time that grows steeply with the depth. A
       worst of 14 values written as nested ``max()`` took over three minutes a run.
     - moderate
     - One ``max()`` a line.
     - The run time of ``cmp_tran``, 19 s on one core for the merged extraction.
   * - Magic's ``merge aggressive`` merged the two dummy groups, of different widths, into one
       device with m = 10.807, which the netlist reader refused.
     - moderate
     - ``merge conservative``, which merges only fingers of equal width. The op-amp's merged
       netlist is unchanged by it.
     - ``make extract`` on both cells.
   * - The loop is synthesised for exactly 0.5 Ts of delay, and the flip-flop's clock-to-output
       time comes on top of it. At the fast end of the operating range (α = 1.104) the loop
       keeps −3 dBFS only up to about 0.05 Ts of extra delay.
     - moderate
     - The DAC delay row holds 0.78 ns (0.05 Ts). The tool does not yet add the simulated delay
       to the loop's.
     - ``tests/comparator_loop.test`` and ``cmp_dac_delay``.

Fourth review: the first op-amp
-------------------------------

The first five cases are the plan's fourth review of the op-amp's first stage. The others came
from one review of the chosen circuit before its layout, by reading and small runs of its
benches, and from its first merged extraction (``doc/ota.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. A tail boost alone leaves the falling edges to the class-A sink, 11 V/µs at tt,
       27 °C, and throws the output common mode to 1.01 V.
     - serious
     - Each output's sink takes a class-AB part driven from the opposite stage-1 node through
       a PMOS replica and an NMOS mirror. The slew bench reads the least of four edges and the
       output common mode.
     - ``ota_slew`` and ``ota_excursion`` at 36 conditions.
   * - F2. A degenerated split tail alone needs about 428 µA for the slew rate at the high-MiM
       corner.
     - serious
     - The split tail is chosen with the class-AB output and sized on the integrator's own
       load, C1 in series with the virtual ground rather than C1 to ground.
     - ``ota_slew``, ``ota_current_bias`` and ``ota_pm_bias``.
   * - F3. At 7 µA the second stage sets bandwidth and phase margin, and its current spreads
       1.86 times with IBN.
     - serious
     - The class-AB sink adds 0.6 of gm5 to the output stage at no rest current, and the
       phase margin is taken on the integrator's loop gain. Neither a fixed local bias nor a
       current buffer was needed.
     - ``ota_ugb_bias``, ``ota_pm_bias`` and ``ota_current_bias``.
   * - F4. The plan's slew arithmetic was off by a factor of 2.
     - moderate
     - The sizer sizes the half tail against ID/Cc and RD from the tables at its slowest
       case, and ``doc/ota_candidates.md`` gives each candidate's edges from the tables.
     - ``ota_slew``.
   * - F5. A split tail at a higher current density leaves the tail under the 50 mV margin at
       ss, −40 °C, 1.62 V, 13 µA.
     - moderate
     - One current source under each of the pair's sources, and the pair's density from a
       gm/ID of 22 S/A.
     - The sizer's saturation check and ``tests/ota_op.test`` (saturation at both ends of the
       bias).
   * - The first-stage common-mode loop (R1A and R1B into the load gates) has −10.7° of margin
       at ss, −40 °C, 1.62 V, 13 µA. A 1 fC common-mode kick grows to a 30 MHz oscillation of
       0.8 V peak to peak.
     - serious
     - CMA and CMB, 0.1 pF across R1A and R1B. The kick then decays to 0.03 of its swing
       within 50 ns or better.
     - ``ota_cm_decay`` (the ``ota_kick`` bench) at 36 conditions on the merged extraction.
   * - No bench could see that loop. The ac probe is differential, and the slew bench's
       feedback damps the common mode.
     - serious
     - Two benches on the integrator at rest, a common-mode kick and a start-up with supply,
       VCM and bias ramped together.
     - ``ota_cm_decay``, ``ota_start_current`` and ``ota_start_ripple``.
   * - Oscillating after start-up at tt, −40 °C, 1.62 V, 13 µA, the op-amp draws 581 µA
       against the 400 µA row, which the operating point cannot see.
     - serious
     - The common-mode fix above. The current row is also read after a start-up.
     - ``ota_start_current``.
   * - With VCM 1.5 % low the tail keeps 45.9 mV of Vds − Vdsat at ss, −40 °C, 1.62 V,
       13 µA.
     - minor
     - The sizer checks saturation at VCM ± 1.5 % (``vcm_spread``), and the pair's gm/ID went
       from 21 to 22 S/A, which leaves 60 mV.
     - The sizer's saturation check.
   * - The output CMFB has 10 to 18 dB of DC loop gain. The common mode holds only because the
       33 kΩ loads return to VCM.
     - minor
     - None. The real loads return to VCM as the bench's do.
     - ``ota_vocm`` and ``ota_vocm_bias``.
   * - A resistive inverting stage with the bank switches' capacitance on its inputs has a
       feedback pole at 15 to 25 MHz and rings, so its edges read ringing, not slewing.
     - moderate
     - The slew bench is the integrator itself, with its C1 and switches, a resistor across
       C1 and a copy of C1 beside the input resistor.
     - ``ota_slew`` and ``ota_excursion``.
   * - The first layout's merged extraction lost 18 % of the slew rate (42.6 V/µs at ff,
       125 °C, 1.98 V, 7 µA) and its common-mode kick grew, with 30 fF across R1A and R1B.
     - serious
     - 0.1 pF across R1A and R1B, and wiring allowances on the pair's sources and the
       inputs in the sizer's runs.
     - ``ota_slew`` and ``ota_cm_decay`` on the merged extraction.
   * - A full-scale DAC edge, driven open loop, moves the virtual grounds 65 to 69 mV apart
       at the 7 µA corners, where the degenerated pair is no longer linear.
     - moderate
     - None yet: not turned into a distortion figure. The modulator's SNDR rows will hold it.
     - Not covered until the modulator benches exist.


Integrators
-----------

Cases found while the three integrators and the second and third op-amps were built, by runs
of their benches on the schematic and on the merged extraction (``doc/integrator.md``). No
separate reviewer read this work.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1. The trim study read the R·C spread on a capacitor of the design's own c1. With c1
       at its scaled value the spread moved, the operating range of α moved from 1.104 to
       1.109, and the scaled gains that the study prints moved with it (c2 by 5 %).
     - serious
     - The spread is read on the capacitor of a gain of 1, whose edge adds more spread than
       the scaled capacitors, and the study says whether the design's coefficients are its
       own to 0.1 %.
     - ``doc/trim_study.md``, rebuilt and compared by sign-off.
   * - I2. The study's residual range is sampled in 5 °C steps, 0.826 to 0.999, while the rule
       can leave anything from 0.8194 to 1.0 between samples. With a one-pass calibration on
       the schematic netlist int1's α reached 0.9997 at ss, 125 °C.
     - moderate
     - The study prints the rule's range, checks it against the stable range, and the
       integrator rows take it.
     - ``int1_alpha``, ``int2_alpha``, ``int3_alpha`` and the study's refusal when the range
       leaves the stable one.
   * - I3. ngspice drops the ``res_xhigh_po`` temperature coefficients, so a drawn integrator's
       R does not drift while the benches' sampled rule assumes it does. A code picked from the
       R·C samples would take the simulated R·C 1.18 times too high at −40 °C and 0.78 times
       too low at 125 °C.
     - serious
     - The integrator's ac bench calibrates from its own effective time constant, measured at
       a code and then again at the code picked, as the calibration through the ports will.
     - The ``_alpha`` rows. The op-amp benches' bench-level resistors still follow the
       sampled rule.
   * - I4. The first op-amp's step slew bench does not fit the later op-amps, whose inputs are
       integrator outputs and never step. Sized against it, ota2 drew 458 µA and still missed
       its slope.
     - serious
     - ota2 and ota3 have no step slew bench. Their integrators' ramp benches ramp the inputs
       at the slope of the integrator before and hold the virtual grounds below the input that
       moves two thirds of a half tail in the op-amp.
     - ``int2_vg_swing`` and ``int3_vg_swing``.
   * - I5. Finger widths of the bank switches were rounded to the nearest 10 nm, which left the
       pole of int1's bits 1 and 2 and of every int2 bit 0.1 % under 5·fs.
     - moderate
     - Fingers are rounded up.
     - ``switch-pole-int1`` and ``switch-pole-int2`` in ``tests/integrator.test`` and the
       ``_switch_pole`` rows.
   * - I6. The integrator benches' DC loop first used inductors, which stalled the ramp's time
       step at ff, 125 °C, 1.98 V, and then gigaohms, through which junction leakage at 125 °C
       pulled the virtual grounds to 60 mV.
     - moderate
     - 10 MΩ from each output to the far end of the opposite input resistor.
     - The integrator rows at 125 °C.
   * - I7. Each integrator is calibrated from its own time constant here, while the modulator
       gives all three the first integrator's code. The op-amps' shares of the time constant
       differ between integrators.
     - moderate
     - None yet. The modulator benches run with the shared code.
     - Not built yet: listed under ``suksize:cell:ctdsm``.
   * - I8. The virtual grounds carry 160 fF and 177 fF of wiring in int1, 100 to 140 fF more
       than the first op-amp was sized for, and unequal.
     - minor
     - None. The rows are measured on the merged extraction with it.
     - The first op-amp's rows run on its own extraction with the 60 fF allowance, not on
       int1's.
   * - I9. Notes overstated the first op-amp's crossover in int1 and the switch poles at high
       MiM density, and wrote the trim rule as round.
     - minor
     - Narrowed; the study writes ceil.
     - Sign-off's rebuild of ``doc/trim_study.md``; none for the notes.
