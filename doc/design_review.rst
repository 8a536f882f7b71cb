==========================
nisko-phase: design review
==========================

1. Scope
========

Before design work, the plan of the phase interpolator was examined by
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
     - See C1. The mismatch bench prints ``duty_pct`` in every draw.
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
     - The mismatch bench fails when any draw's duty leaves 47 to 53%. The
       converter puts a preamp ahead of its coupling, so the offset of the
       stages behind it is divided by the preamp gain; a duty loop was
       tried and removed (section 3.3).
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
     - The start-up bench fails if ckout toggles in the 30 ns before the
       clocks start. The converter has no loop in this cut; a loop that is
       added comes with a stability bench with the clocks still.
     - Row ``still_toggles``; pending row ``loop_stability``.

3. First measurements
=====================

The figures below come from the schematic at tt unless they name another
corner, and each names the run that made it.

3.1 Code steps and settling (R1)
--------------------------------

Stepping the codes 100 ps after a rising crossing of cki does not leave the
loads on their new steady waveform. A step moves the tail voltages, and the
charge this takes leaves through whichever pair device conducts; at 100 ps
the two pairs point to opposite outputs, so the charge of both tails adds
in the load, and the converter's coupling turns the decaying load error
into a slower tail of the opposite sign. In scratch runs of ``whole`` at tt
with 12 settle periods, code 112 read twice differed by 11.2 LSB with the
step at 100 ps and by 1.0 LSB at 300 ps, where both pairs point the same
way. The decks keep the plan's step time with longer windows (30 lead
periods, 16 settle periods, 24 after a step of more than 16 codes), and the
rows ``repeat_*`` report what is left. The plan's step time assumes a DAC
that switches at once; with the code inverters, switch gate charge and tail
nodes the clean point lies near 320 ps (mod 400 ps) at tt, and a switch
drive of equal delay for every unit brings the error of a 63-code step
under 5 ps there (failure notes 1.3, 4.1 and 4.3). Neither is in the
signed-off tree yet.

3.2 Interpolator law, tail and neutralization (R6, R7, C2)
----------------------------------------------------------

In a tt sweep of codes 0 to 40 on the schematic (``benches/interp_sweep.sp``,
pi_interp with ideal tail currents and 50 fF of tail capacitance, codes held
one at a time, run by hand in a scratch folder), the
excursion of the weaker tail grows from 3.5 mV at code 0 to 54 mV at code
16 and 85 mV at code 40, against 102 mV for a conducting pair. The phase
error of those codes against the line through codes 0 and 127 is 0 at
codes 0 to 3, +0.38 LSB at 8, +2.12 at 16, +2.78 at 20, +1.84 at 32 and
+0.65 at 40. Raising the bench tail capacitance from 20 to 100 fF raised
the INL from 2.04 to 2.90 LSB, and the DAC presents 100 to 175 fF a tail
(the pair adds about 170 fF), so C2 holds: the bow grows with tail
capacitance. ``interp_law`` gives INL of 2.12, 2.35, 2.22 and 2.14 LSB at
tt, ss_cold, ss_hot and ff_cold with ideal tails, over the plan's budget.

The neutralization residue of an idle pair with cki toggling is 0.026 mV
peak to peak at tt with the cross-coupled dummies and 2.46 mV without
them, and 0.018 to 0.037 mV at the other corners. Without the dummies the
law reads 6.9 LSB of INL at tt.

3.3 Converter pole, operating point and duty (R3, R4, R11, C1, C4)
------------------------------------------------------------------

The converter's equivalent pole is far from 15 ps. Self-biased inverter
stages at their trip point have about 9.1 GHz of gain-bandwidth at tt and
2.3 GHz at ss_cold. With a resistive preamp ahead of the coupling
(``d2s_ac``), the gain at 1.25 GHz is 38.2 dB at tt and 7.75 dB at ss_cold,
the delay from the input crossing to the falling ckout edge about 520 ps at
tt, and the delay differs by 28.6 ps between code 0 and code 64
(``d2s_tran`` with the interpolator's load emulated), most of it in the
inverter stages. At ss_cold the inverter stages sit at 0.551 V with vdd at
1.08 V and the stage NMOS (Vth 0.529 V) runs in weak inversion; ckout does
not toggle at ss_cold or ss_hot (R11 holds). The coupling time constant is
7.6 ns at tt and 9.4 ns at wcs.

A duty loop with an activity detector (open while the clocks are still, so
that it could neither oscillate nor wind up, C4) gave 48.3 to 48.8% at tt,
but after every code step it moved the falling edge while it settled over
100 ns, so it was removed.

3.4 DAC unit (R5)
-----------------

The unit source is 2.5 um by 2.5 um in two fingers, 12.5 um2. With
``dac_unit --samples 30`` the unit current sigma is 1.35% at tt and 1.53% at
ss_cold, so the 3 sigma DNL at 63 to 64 is near 0.46 LSB against 1 LSB. The
total is 999.75 uA at tt and spreads by 3 uA over the corners, and the
stack needs 0.33 V at ss_cold.

3.5 Simulation rate (R8)
------------------------

The whole chain simulates at about 5 s of one core for each ns at tt (a
131 ns run of ``whole`` took 10 to 11 minutes). The core alone, with an ideal
probe in place of the converter, runs at about 2.2 s/ns.
