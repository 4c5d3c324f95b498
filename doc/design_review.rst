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
     - Not built yet: the spectrum test against numpy with a known DC term.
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
     - The rule is written in Magic Tcl with the same four cases.
     - Not built yet: the guard-ring rule and its tests.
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
     - A project configuration at ss, −40 °C, 1.62 V with low and typical RC, held to the
       ``sndr`` and ``msa`` limits, and switches sized for it.
     - Not built yet: listed under ``suksize:cell:integrator``.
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
