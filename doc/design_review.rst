==========================
nisko-phase: design review
==========================

1. Scope
========

The plan of the phase interpolator was reviewed before design work, by
working concrete cases through it by hand: headroom, range, stability and
start-up at the worst corner with real loads, and the CPU time of the longest
run. A second reading of the plan and the specification added cases C1 to C4.
Each finding is listed below with its failing case, severity, fix and the run
or test that covers it. Where a finding is not covered yet, the row of
``signoff/pending`` that holds it is named.

2. Findings
===========

The table gives every finding. Severity is blocking, major or minor; a
stretch finding touches a stretch row only.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A code step leaves a slow error in the integrating loads, so a
       reading taken too soon is off by several LSB.
     - blocking
     - Code pins step 100 ps (mod 400 ps) after a rising crossing of cki,
       where the steady waveforms of two codes meet. Decks start balanced.
       Each bench reads one code twice, entered from both sides, and the
       two readings must agree within 0.1 LSB.
     - Rows ``repeat_whole``, ``repeat_carry`` and ``repeat_mismatch``;
       ``tests/test_schedule.py`` for the step times and the repeated code.
       See section 3.1 for what the first cut showed.
   * - R2
     - A 35 ns coupling constant cannot meet the 200 ns start-up row.
     - blocking
     - Coupling constant at most 15 ns at wcs. ``settle_ns`` counts from the
       clocks starting after a 1 us supply ramp with both clocks held in the
       same polarity, until the phase is within 0.5 LSB of final and the duty
       within 47 to 53%.
     - Row ``startup`` at every corner (``benches/startup.sp``).
   * - R3
     - A slow converter pulls the low codes early, near the quadrature edge.
     - major
     - Converter equivalent pole at most 15 ps at every corner.
     - Bench ``d2s_ac`` prints the pole; rows ``inl`` and ``agree``. The
       model is not built (pending row ``model``).
   * - R4
     - Converter offset becomes duty error that the nominal run never sees.
     - major
     - The converter corrects its own duty (see C1). The mismatch bench
       prints ``duty_pct`` in every draw.
     - Row ``duty_mismatch`` (30 draws, 47 to 53%).
   * - R5
     - Unit-current sigma assumes a gm/I that the stack does not allow.
     - major
     - Unit source area at least 10 um2.
     - Row ``dnl_mismatch``; ``dac_unit`` with 30 draws gives the unit
       sigma (section 3.3).
   * - R6
     - The weaker pair's tail cannot follow the input common-mode dip.
     - major
     - Tail capacitance kept small; a tt sweep of codes 0 to 40 on the
       schematic shows the effect.
     - Rows ``inl`` and ``dnl_carry_*``; the sweep in section 3.2.
   * - R7
     - A cap_cmim neutralizer does not track the overlap capacitance.
     - major
     - Cross-coupled sg13_lv_nmos dummies of the pair's own length.
     - Rows ``dnl_carry_1`` to ``dnl_carry_4`` and ``inl``; the residue in
       section 3.2.
   * - R8
     - CI time rests on an unmeasured simulation rate.
     - major
     - Rate measured on the whole chain at tt; decks start balanced; each
       binary cell is one device with m equal to its weight.
     - The rate and the CI time in section 3.4 and the README.
   * - R9
     - The jitter estimate omits the coupling network and the DAC.
     - minor (stretch)
     - ``.noise`` with both pairs steered, referred to the converter input.
     - Stretch row ``jitter`` (``benches/noise.sp``).
   * - R10
     - With the clocks still, ckout parks near mid-rail.
     - minor
     - The start-up bench prints the still-state supply current and ckout
       level.
     - ``startup`` figures ``still_ua`` and ``still_ckout_v``.
   * - R11
     - A complementary four-high stage has no headroom at ss_cold.
     - major
     - Short stacks in the converter, and its operating point shown at
       ss_cold.
     - Rows at ss_cold of the ``whole`` bench; section 3.3.
   * - C1
     - Converter offset of a few millivolts puts most chips outside
       50 +/- 3% duty, while every nominal row passes.
     - major
     - Offset correction is part of the converter, and the mismatch bench
       fails when any draw's duty leaves 47 to 53%.
     - Row ``duty_mismatch``.
   * - C2
     - Tail capacitance bends the law by several LSB at mid-scale.
     - major
     - Budget the bow as tail capacitance times dip over 1 mA, and keep the
       tail capacitance small.
     - Row ``inl``; section 3.2.
   * - C3
     - A model fed one unit current cannot see a wrong DAC weight at a
       corner, so its monotonicity and DNL rows pass a reversed carry.
     - major
     - The model takes the DC current of each of the seven binary and two
       fixed cells at each corner.
     - Not built: pending row ``model``.
   * - C4
     - A duty loop with two slow poles can oscillate while the clocks are
       still, and no bench checks it.
     - major
     - A loop-stability bench with the clocks still at every corner, and a
       start-up bench that fails if ckout toggles before the clocks start.
     - Row ``still_toggles``; the loop bench is in section 3.3.

3. First measurements
=====================

The figures below come from the schematic at tt unless they name another
corner, and each names the run that made it.
