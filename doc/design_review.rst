==========================
nisko-phase: design review
==========================

1. Scope
========

Before design work, the plan of the phase interpolator was examined by
working concrete cases through it by hand: headroom, range, stability and
start-up at the worst corner with real loads, and the CPU time of the longest
run. A second reading of the plan and the specification added cases C1 to C4.
The second revision of the plan (current-source assisted loads, a DC-coupled
limiter, settled static readings, the stability row and the drawn core's own
row) was read once more and gave D1 to D5, and the first cut's measurements
gave F1 to F7. The drawn and extracted second revision was read with short
runs of its own and gave E1 to E5, and the third revision of the plan
(the converter judged in the chain, the settle bound and the CI budget)
gave G1 to G5. Each finding is listed below with its failing case, severity,
fix and the run or test that covers it. Where a finding is not covered yet,
the row of ``signoff/pending`` that holds it is named.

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
     - The plan stepped the codes where two codes' waveforms meet. The DAC's
       own delay moves that point with the corner and the step (failure
       notes 1.6 and 4.3), so every phase deck now reads each code from its
       own operating point, started balanced at its crossing, and no code
       step happens inside a reading.
     - Rows ``settle_whole``, ``settle_carry``, ``settle_mismatch``;
       ``tests/test_schedule.py`` checks the start of every code. The step
       error itself is the datasheet figure of ``make step``.
   * - R2
     - A 35 ns coupling constant cannot meet the 200 ns start-up row.
     - blocking
     - The converter is DC-coupled and has no coupling constant.
       ``settle_ns`` counts from the clocks starting after a 550 ns supply
       ramp and 200 ns of still clocks, with the bias settled, until the
       phase is within 0.5 LSB of final and the duty within 47 to 53%.
     - Row ``startup`` at every corner.
   * - R3
     - A slow converter pulls the low codes early, near the quadrature edge.
     - major
     - Fast limiter stages; the code-dependent delay of the converter is
       held by its own row.
     - Row ``d2s_code_delay`` (in the chain, ``whole``); rows ``inl`` and
       ``agree``.
       The model is not built (pending row ``model``).
   * - R4
     - Converter offset becomes duty error that the nominal run never sees.
     - major
     - Larger slope (D2) and a large first limiter pair; no duty loop (D1).
     - Row ``duty_mismatch`` (30 draws, 47 to 53%); offset sigma of
       ``d2s_ac`` with 30 draws.
   * - R5
     - Unit-current sigma assumes a gm/I that the stack does not allow.
     - major
     - Unit source area at least 10 um2.
     - Row ``dnl_mismatch``; ``dac_unit`` with 30 draws gives the unit
       sigma (section 3.4).
   * - R6
     - The weaker pair's tail cannot follow the input common-mode dip.
     - major
     - Clock swing lowered to 0.25 V a leg; the law is measured with the
       real DAC at every corner.
     - ``interp_law`` at four corners (failure note 2.13); rows ``inl``
       and ``dnl_carry_*``.
   * - R7
     - A cap_cmim neutralizer does not track the overlap capacitance.
     - major
     - Cross-coupled sg13_lv_nmos dummies of the pair's own length.
     - Rows ``dnl_carry_1`` to ``dnl_carry_4`` and ``inl``; the residue in
       section 3.2.
   * - R8
     - CI time rests on an unmeasured simulation rate.
     - major
     - Rate and accuracy measured against a fine reference run
       (``make accuracy``, failure notes 4.9 and 4.12); each binary cell is
       one device with m equal to its weight.
     - The rate and the CI time in section 3.5 and the README.
   * - R9
     - The jitter estimate omits the coupling network and the DAC.
     - minor (stretch)
     - ``.noise`` at the balanced crossing state of the whole chain, which
       holds the loads, the DAC and the converter; there is no coupling
       network.
     - Stretch row ``jitter`` (``benches/noise.sp``).
   * - R10
     - With the clocks still, ckout parks near mid-rail.
     - minor
     - With the clocks still one load falls and the DC-coupled converter
       holds ckout at a rail, low or high by the polarity in which the
       clocks stopped (0 V in ``startup``, vdd in ``d2s_still``).
     - ``startup`` figures ``still_ua`` and ``still_ckout_v``; row
       ``still_toggles``.
   * - R11
     - A complementary four-high stage has no headroom at ss_cold.
     - major
     - The converter uses NMOS stages with resistor loads and one pair
       with a PMOS mirror, at most three devices high.
     - Rows at ss_cold of the ``whole`` bench; bench ``margins``.
   * - C1
     - Converter offset of a few millivolts puts most chips outside
       50 +/- 3% duty, while every nominal row passes.
     - major
     - The mismatch bench fails when any draw's duty leaves 47 to 53%.
     - Row ``duty_mismatch``.
   * - C2
     - Tail capacitance bends the law by several LSB at mid-scale.
     - major
     - Budget the bow as tail capacitance times dip over 1 mA, and keep the
       tail capacitance small.
     - Row ``inl``; ``interp_law`` (failure note 2.13).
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
     - The converter has no loop.
     - Row ``still_toggles``; row ``stability`` for the loops that exist.
   * - D1
     - A duty loop is still closed when the clocks stop, and AC analysis
       cannot show its running stability.
     - blocking
     - No loop in the converter.
     - Rows ``duty_mismatch`` and ``still_toggles``; ``stability`` holds
       the bias reference loop, the only amplifier loop.
   * - D2
     - A gain of 30 in 30 ps is out of reach at ss_cold.
     - major
     - PMOS bleed sources carry most of the load current, so R_L rises to
       1.9 kohm and the crossing slope to 0.34 to 0.42 mV/ps (the plan
       aimed at 0.5, failure note 2.11).
     - Row ``d2s_code_delay``; row ``inl``.
   * - D3
     - Converter offset bends the law at the end codes, and no bench sees
       it.
     - major
     - Offsets held as time: converter, bleed and load mismatch.
     - Row ``duty_mismatch``; ``make model-mc`` is not built (pending row
       ``model_mc``).
   * - D4
     - A settle check on the change between periods passes a large
       remaining error, and a code re-read from its own operating point
       replays the same transient.
     - major
     - The remaining error is bounded by the geometric remainder of the
       last block means, and a code with no decay gives no reading; the
       re-read codes are gone.
     - Rows ``settle_*``; ``tests/test_phase.py`` (a decay of known
       remainder within 10%, and series that have not settled).
   * - D5
     - A free time step saves time but costs accuracy, and a loop's
       settling would multiply the mismatch bench.
     - major
     - Trapezoidal rule at a 2 ps maximum step, within 0.023 LSB of a
       0.25 ps reference at reltol 1e-5; no loop; four mismatch codes.
     - ``make accuracy``; CI time in the README.
   * - F1
     - The converter's inverter stages run in weak inversion at ss_cold and
       ss_hot, so ckout never toggles there, and bend the law by 28 ps.
     - blocking
     - DC-coupled NMOS limiter stages; the complementary stages only see a
       limited, full swing.
     - Rows of ``whole`` at every corner; row ``d2s_code_delay``; the
       hand-run ``d2s_delay``.
   * - F2
     - At 0.12 mV/ps a converter offset of a few millivolts stops the edges
       or moves the duty by tens of percent.
     - major
     - Three to four times the slope, and a large first limiter pair.
     - Row ``duty_mismatch``.
   * - F3
     - With ideal tails the law reads 2.1 to 2.35 LSB and 3.1 LSB with the
       DAC, so nothing is left for the converter.
     - major
     - Swing lowered to 0.25 V a leg; open, see failure note 2.13.
     - ``interp_law``; row ``inl``.
   * - F4
     - The DAC's delay moves the clean step time, and code steps left up
       to 82 ps of error.
     - major
     - One driver of equal delay for every unit; static readings from each
       code's own operating point.
     - ``make step``; rows ``settle_*``.
   * - F5
     - Every transient was capped at a 1 ps step by its print step.
     - major
     - The step is chosen by measurement (failure notes 4.6 and 4.9).
     - ``make accuracy``; CI time in the README.
   * - F6
     - The bias reference loop closes through the iref pin and its
       stability is not shown.
     - major
     - Tian's double injection across the reference cascode drain, at
       every corner.
     - Row ``stability``.
   * - F7
     - The noise bench's operating point saturates the converter.
     - minor (stretch)
     - Balanced crossing state found by bisection (failure note 4.8).
     - Stretch row ``jitter``.
   * - E1
     - The converter's tail sources run in triode at the slow corners
       (xt2 to xt6 at -68 to -219 mV of vds - vdsat at ss_cold and
       ss_hot), so the stage currents and the delay follow the input
       common mode.
     - major
     - Not fixed. Saturated tails (16 um by 0.25 um units and wider pairs
       in stages 4 and 5, at the same current at tt) were reached on a
       working branch, but broke rows ``duty`` at ff_cold and ``inl`` at
       ss_cold, met until now, so the converter stays (failure note 3.15).
     - Bench ``margins`` and row ``d2s_tail_margin`` at every corner, open
       in ``signoff/pending``; row ``d2s_code_delay`` in the chain.
   * - E2
     - The converter rows came from an emulated load about 45% faster than
       the drawn core.
     - major
     - The whole deck saves out_p - out_n beside ckout, and
       ``tools/phase.py`` reads each code's load crossing and sampling edge
       from the same run. ``d2s_delay`` is a hand-run bench, and its rows
       left the configuration with it (the locked rows ``duty``,
       ``edge_rise`` and ``edge_fall`` hold the same figures on the real
       load).
     - Row ``d2s_code_delay`` (``whole.d2s_code_delay_lsb``); tests of the
       converter delay in ``tests/test_phase.py``.
   * - E3
     - The settle floor assumed a faster slowest mode than the bias filter
       has.
     - major
     - The floor now assumes the load's ratio, and the bias nodes are
       bounded on their own (G4).
     - Rows ``settle_*``; ``test_slow_mode_hidden_under_the_floor_must_not_pass``.
   * - E4
     - ``dnl_mismatch`` runs on the extracted core, where the
       specification names the schematic.
     - minor
     - Accepted: the extracted core carries the schematic's devices and
       mismatch models plus its wiring, so it is the stricter netlist.
     - README and the Netlist column of its results.
   * - E5
     - The DAC stack has no margin at ss_hot at the tail dip.
     - minor
     - Not fixed. Source and cascode share about 41 mV at ss_hot where the
       pair needs 60 mV, so the level shift of pi_bias cannot give both 30
       mV (failure note 3.16). The switch-drop comment of ``pi_dac_cell``
       now gives the running figure.
     - Bench ``margins``; rows ``dac_source_margin`` and
       ``dac_cascode_margin``, open in ``signoff/pending``.
   * - G1
     - A converter budgeted at 1.3 mA cannot reach its speed and offset
       targets.
     - blocking
     - The converter keeps its current of the second revision (1.87 mA in
       the crossing state at tt), and the power row stays met. The
       saturated tails tried held 1.80 mA (failure note 3.15).
     - Row ``power``; bench ``margins``.
   * - G2
     - The INL budget assumed a 1.2 LSB law, and a converter fixed alone
       would make INL fail.
     - major
     - The law is budgeted at its measured value. Its improvement is still
       open (pending rows ``law`` and ``core_inl``).
     - Rows ``core_inl`` and ``inl``.
   * - G3
     - An initial condition is dropped silently when the operating point
       falls back to a transient, and a start table fitted at tt leaves
       the start error at the other corners and in mismatch draws.
     - major
     - A first pass in the same deck finds each code's start at its own
       corner and draw; the transient fallback is switched off, and the
       hold node's initial condition is checked at t = 0 (failure notes
       4.22 and 4.23).
     - Rows ``settle_*``; ``tests/test_schedule.py`` (first-pass
       arithmetic, stop rule).
   * - G4
     - With the measured slowest mode a floor bound fails settled readings,
       and the rule is not monotonic.
     - major
     - The decks save vbn, vbp and vbd; each node's drift is bounded from
       its own block means and turned into phase by sensitivities solved
       from three short runs of code 64 with a current into each node
       (failure notes 4.25 and 4.26).
     - Rows ``settle_*``; tests of the sensitivities, the bias part and the
       monotonic quiet bound in ``tests/test_phase.py``.
   * - G5
     - A CI budget of 120 CPU minutes is out of reach, and the start-up
       ramp must be ten times the slowest bias time constant.
     - major
     - Readings stop once settled, the start-up bench ramps at a loose
       step and runs its clocked part from the still operating point, and
       the emulated-load bench left CI. Faster bias nodes rang in the phase
       decks (failure note 4.27), so the ramp is 550 ns, ten times the
       slowest bias constant.
     - CI time and bench table in the README; row ``bias_tau``; pending
       row ``ci_time`` while over 150 CPU minutes.
   * - H1
     - Fast transistors at 1.32 V and 105 C put the duty at 53.4%.
     - minor
     - The fifth limiter stage swings 0.67 V at tt and steers the output
       pair fully (failure note 3.18).
     - Row ``duty_fast_hot``.

3. Measurements
===============

The figures below come from the schematic of the second revision, in the
signoff run recorded in the README, unless they name another run.

3.1 Settled readings (R1, D4, G3, G4)
-------------------------------------

Every code of the phase decks is simulated twice from its own operating
point, with the clocks balanced and started at the code's lead. A first
pass of five periods from the ideal law finds the steady crossing of the
load, and the reading pass starts where that crossing predicts the best
start (failure note 4.23). The reading pauses after 13 periods and every
two periods after that, and stops once its own estimate of the error left
in the load crossing, and in the chain also in the sampling edge, is under
0.03 LSB and every bias node has decayed to within its limit, or at 61
periods (failure note 4.24). ``tools/phase.py`` then bounds each reading
from its last four blocks of two periods, adding to the phase's geometric
remainder the drift left in vbn, vbp and vbd times the sensitivities that
three short runs of code 64 measure in the same deck (failure notes 4.25
and 4.26). The settle rows hold the worst of these bounds, and their
figures are in the README. A code step is no longer part of any static
reading. The step bench records what a step leaves one period later
(failure note 1.6), up to 40 LSB after the step 0 to 127 at ff_cold, so the
settling after a step is a datasheet figure.

3.2 Interpolator law, tail and neutralization (R6, R7, C2, F3)
--------------------------------------------------------------

With the real DAC and pi_bias (``interp_law``), the law reads 2.20, 1.98,
2.77 and 2.46 LSB of INL at tt, ss_cold, ss_hot and ff_cold, an S shape
with about +2 LSB at codes 16 to 32. A lower clock swing helped (3.05 LSB
at 0.4 V, 2.20 LSB at 0.25 V, tt), pair size and the code-dependent tail
capacitance hardly moved it, and a fixed capacitance on the tails made it
worse (failure notes 2.13 and 2.14). The neutralization residue of an idle
pair with the new loads is 0.07 mV peak to peak at tt and 0.09 mV at
ff_cold (scratch runs). The carries 0 to 1 through 3 to 4 read -0.037 to
-0.038 LSB at tt in the whole chain.

3.3 Converter, duty and offset (R3, R4, R11, F1, F2)
----------------------------------------------------

The DC-coupled limiter toggles at every corner, and ckout rests at a rail
with no edge while the clocks are still. Its tails mirror about 54 uA a unit
from a diode of their own in pi_bias (vbd, failure notes 3.12 and 3.13), so
they lose 14% of their current at ss_hot, not a third as with the earlier
rppd reference. Those tails run in triode at tt, ss_cold and ss_hot
(``margins``: -45.7, -132.4 and -224.0 mV), and a converter with saturated
tails broke the duty and the law (failure note 3.15). Read in the chain as
the sampling edge less the load crossing of the same run, its
code-dependent delay is 3.91, 4.11, 4.90 and 3.48 LSB at tt, ss_cold, ss_hot
and ff_cold, far above the 0.4 LSB aimed at after three recorded attempts
(failure notes 3.9, 3.10 and 3.12). On the emulated load of ``d2s_delay``,
about 45% faster than the drawn core, it read 1.7 to 4.5 LSB before the
change of failure note 3.18 (not run since). The limiter
stays linear for about 100 ps around the crossing, four times the 25 ps
that the row would need. Its systematic offset (``d2s_offset``) is under
1e-7 mV at every corner, and the input offset is 1.95 mV sigma over 30
draws at tt (``d2s_ac``). The duty over 30 draws of the whole chain is held
by the open row ``duty_mismatch``. Within one draw the duty moves with the
code through the offset of the interpolator pairs, about 1.5% per mV at
code 0 where the in-phase pair carries the whole current and is not fully
steered by the 0.25 V swing (failure note 2.15).

The time-offset budget, term by term at tt, reads as follows.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Time offset, sigma
   * - Converter
     - 1.95 mV over 0.38 to 0.46 mV/ps
     - 4.2 to 5.1 ps
   * - Interpolator pairs, code 0
     - 1.17 mV at 6.2 ps of edge per mV (failure note 2.15)
     - 7.2 ps
   * - Bleed mismatch
     - 0.6 uA times 3.9 ns over 1 mA
     - 2.3 ps
   * - rsil mismatch
     - 0.062% of 0.19 V (scratch run, 30 draws)
     - 0.24 ps
   * - Sum of squares
     -
     - 8.6 to 9.1 ps, against 3.5 ps

3.4 DAC unit (R5)
-----------------

The unit source is 2.5 um by 2.5 um in two fingers, 12.5 um2. With
``dac_unit --samples 30`` the unit current sigma is 1.35% at tt and 1.53% at
ss_cold, so the 3 sigma DNL at 63 to 64 is near 0.46 LSB against 1 LSB. The
total is 999.75 uA at tt and spreads by 3 uA over the corners, and the
stack needs 0.33 V at ss_cold.

3.5 Simulation rate (R8, D5, F5, G5)
------------------------------------

Every phase run takes about three Newton iterations a time point and
rejects none, so its cost follows its maximum step. With the trapezoidal
rule at 2 ps the whole chain simulates at about 1.3 s of one core for each
simulated ns at tt on an idle machine, and about 2 to 2.8 s with every
core busy. Against a reference at 0.125 ps, codes 0, 64 and 127 of the
whole chain at tt read +0.040, +0.056 and +0.023 LSB late, and their phases
from code 0 within -0.017 and +0.016 LSB (failure note 4.29, extracted
core). The CI time and its breakdown by bench are in the README.

3.6 Crossed corners
-------------------

``make crossings`` ran the shortest bench of each block at five
crossed corners: ss at 1.08 V and -20 C on fast passives
(ss_cold_fastpass), ff at 1.08 V and 105 C on slow passives (ff_hot_low),
sf and fs at 1.2 V and 27 C, and tt at 1.32 V and 105 C (tt_hot_high).
The table gives the main figures of the run on this revision, with the
converter on its own reference diode (failure note 3.13) and the loads and
DAC from the merged extracted core in ``loads``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference loop margin
     - Load tau, common mode
     - Converter code delay
     - Duty behind the converter
     - DAC total
   * - ss_cold_fastpass
     - 120.1 deg
     - 3.14 ns, 0.930 V
     - no figure (see below)
     - 47.69%
     - 997.6 uA
   * - ff_hot_low
     - 129.1 deg
     - 5.80 ns, 0.851 V
     - 3.82 LSB
     - 50.57%
     - 1004.7 uA
   * - sf
     - 121.9 deg
     - 4.38 ns, 1.019 V
     - 2.39 LSB
     - 50.04%
     - 999.2 uA
   * - fs
     - 121.2 deg
     - 4.40 ns, 1.015 V
     - 2.32 LSB
     - 50.56%
     - 1000.3 uA
   * - tt_hot_high
     - 131.6 deg
     - 5.04 ns, 1.108 V
     - 3.53 LSB
     - 51.75%
     - 1001.3 uA

At ss_cold_fastpass ngspice found no operating point for code 32 of
``d2s_delay``: gmin stepping, source stepping and the transient start all
failed, with NaN on the thermal nodes of the kit's resistors, and the same
code alone failed again with rshunt, a larger gmin, more stepping and a
nodeset on the converter output (scratch runs, failure note 4.21). The 18
other codes ran and toggled, so the bench gives no code delay there. The same corner ran every
code in the run before the converter's reference diode was added (1.97
LSB). This case is listed in ``signoff/pending`` (row ``crossings``).

The converter's code-dependent delay misses its 0.4 LSB row at every other
crossing, as it does at the four locked corners (pending row
``d2s_code_delay``), and is largest at the two corners at 105 C. The load
time constant stays above 2.5 ns and the common mode above 0.84 V at every
crossing, and the converter's edges stay under 29 ps. ``dac_dc`` holds
both tails at a fixed 0.38 V, which leaves the cascodes short of margin at
105 C, while the tails of the running core sit at 0.48 V or more there; the
whole chain was not run at the crossed corners.
The converter's columns come from the converter before the change of its
fifth stage (failure note 3.18), and ``make crossings`` was not run again
after it.

3.7 Drawn core
--------------

pi_core is drawn (``layout/pi_core.tcl``) and passes the kit's DRC deck and
LVS in ``signoff run signoff/pi_core.toml``; the README gives its floorplan
and area. As first drawn, the core carried 123 and 124 fF of wiring on the
tails and 195 and 192 fF on the outputs. In a scratch copy of
``interp_law`` on the extracted core the law reads 2.70 LSB at tt against
2.12 LSB on the schematic, and
2.16 LSB with the tails' wiring capacitors left out, so the tail wiring
costs about 0.54 LSB (failure note 5.13). Redrawn, the tails carry 58.6
and 58.2 fF, and the core bench reads 2.36 LSB at tt against 2.83 LSB
before (failure note 5.14).

``signoff/pi.toml`` simulates the merged extracted core in every bench that
instantiates pi_core, and the README gives its figures at every corner.
Before the converter took a reference diode of its own (failure note 3.13)
and before the tails were redrawn (5.14), ``signoff sim`` runs at tt gave
the following figures and one-core rates for the extracted core against
the schematic of the same revision.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Schematic
     - Extracted core
   * - whole
     - inl, settle_whole (LSB)
     - 1.556, 0.087
     - 1.474, 0.087
   * - whole
     - CPU s per simulated ns
     - 2.12
     - 2.27
   * - interp_law
     - inl, settle (LSB)
     - 2.12, 0.010
     - 2.70, 0.127
   * - interp_law
     - CPU time (s)
     - about 730
     - about 860
   * - startup
     - settle_ns, still current
     - 52.2 ns, 3.12 mA
     - 51.4 ns, 3.16 mA
   * - startup
     - CPU time (s)
     - 641
     - 737
   * - carry, 44 periods
     - settle_carry (LSB), worst dnl_carry (LSB)
     - (not run at 44 periods)
     - 0.089, -0.028
   * - mismatch, draws 1 and 2
     - settle_mismatch (LSB), dnl_64 (LSB)
     - 0.069 and 0.042, +0.024 and -0.154
     - 0.089 and 0.062, -0.138 and -0.006
   * - noise
     - jitter_ps
     - 1.53
     - 1.57
   * - loads
     - tau (ns), C a side (pF), slope (mV/ps)
     - 3.78, 2.61, 0.383
     - 4.40, 2.96, 0.338
   * - stability
     - margin_deg
     - 124.7
     - 124.9

The schematic's mismatch and noise figures come from the clean-clone CI
run, and the mismatch draws differ between the two netlists, whose devices
are not the same. In those runs every code of ``whole`` settled within its
44 periods on the extracted core (0.038 to 0.087 LSB left, 0.075 and 0.087 LSB at codes
80 and 127), and ``carry`` does too once it runs as long (failure note
4.18). Both
netlists ran side by side with five to seven runs on the machine, so their
rates compare directly: the extracted core costs 7% more CPU time in
``whole`` and 15% more in ``startup``, far less than the earlier scratch
figures of 1.95 and 1.3 CPU s per ns, which came from separate runs. ``interp_law``
settles its 20-period windows to 0.127 LSB only, because the output wiring
slows the load (5.13), and it has no row. ``dac_dc`` and ``dac_unit`` hold
the DAC's tails at fixed levels, which the drawn core does not expose, so
they still simulate the schematic of the DAC.
