=====================
nisko-phase: failures
=====================

Each design failure met while building the IP is noted here with its cause
and fix, in the order in which it was met. Figures name the run that made
them, and all come from the schematic unless a note says otherwise.

1. DAC
======

1.1 Half units made narrower carried 13% too little
---------------------------------------------------

A half unit drawn as a unit device of half the width carried 3.40 uA in
place of 3.91 uA at tt (``signoff sim signoff/pi.toml dac_dc --corner tt``),
because the threshold rises at narrow widths. Every cell device is now two
fingers, and a half unit is one finger of the same width, which carries
exactly half (3.905 uA against 7.811 uA).

1.2 Conducting tail loaded by the cell common nodes
---------------------------------------------------

The first cell (one 8 um cascode finger and a 1 um switch) loaded the tail
that carries the whole 1 mA with 1.41 pF at 1.25 GHz, because a switch in
triode exposes the common node of its cell to the tail. Fingers with shared
drains and half-width switches cut this to 0.99 pF (tt, ``dac_dc``). The
cause remains: the tail capacitance is about 109 fF plus 6.9 fF for each unit
the tail carries (tt), so it changes about ninefold with the code. A
low-swing switch drive near 0.9 V cut the per-unit part from 8.4 to 2.4 fF
in a scratch run, at 0.35% less current; it needs a new rail and is not in
the first cut.

1.3 Switch drive overlap
------------------------

Each bit drives seln through one inverter and sel through a second, so seln
moves one inverter delay ahead of sel and a rising bit briefly turns its
cell off. Into tails held by sources, a 63 to 64 step gave a spike of about
100 LSB for 0.3 ns that settled to 0.03 LSB within 1 ns (scratch run, tt).
The phase decks step the codes where the load waveforms of the two codes
meet, and read each code two periods later, so this is not fixed in the
first cut.

1.4 Operating points need gmin stepping
---------------------------------------

Every DC operating point of ``dac_dc`` converges only through dynamic gmin
stepping, at every corner. The converged currents equal the settled
currents of a start-up transient, so the operating points are used as they
are.

1.5 Unit drivers first broke before they made
---------------------------------------------

In the second revision every unit has its own sel and seln driver
(``pi_dac_driver``, one instance a cell with m equal to its weight) and
spare drivers load every code pin with 64 units. Bit 0 and bit 6 now
switch within 0.02 ps of each other at tt (scratch run). With a 0.3/0.6 um
pass gate seln ran 3 to 10 ps ahead of sel, so a rising bit left its cell
off and the common node dipped 40 mV. A minimum pass gate makes both edges
overlap by 5 to 8 ps, and the dip falls to 22 to 35 mV.

1.6 The plan's step time is clean only for small steps
------------------------------------------------------

With the unit drivers and the code step 320 ps after a rising crossing of
cki, the ``step`` bench (``make step``) reads the following settling times
to 0.5 LSB and errors one period after the step. The step time that leaves
no error moves with the corner and the step size, because the DAC's own
delay does. The static rows no longer depend on it, since each code is
read from its own operating point (4.5).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 to 127
     - 127 to 0
     - 63 to 64
     - 64 to 63
   * - tt
     - 12.9 ns, -21.6 LSB
     - 3.09 ns, +1.9 LSB
     - 5.59 ns, +2.0 LSB
     - 6.38 ns, +2.4 LSB
   * - ss_cold
     - 13.7 ns, +15.2 LSB
     - 15.1 ns, -26.0 LSB
     - 8.78 ns, -4.1 LSB
     - 8.78 ns, -4.2 LSB
   * - ss_hot
     - 14.5 ns, +11.8 LSB
     - 15.1 ns, -15.3 LSB
     - 0.79 ns, +0.44 LSB
     - 0.79 ns, +0.33 LSB
   * - ff_cold
     - 11.3 ns, -39.6 LSB
     - 7.88 ns, +9.4 LSB
     - 5.58 ns, +3.4 LSB
     - 6.38 ns, +4.0 LSB

2. Interpolator
===============

2.1 Minimum-length pairs left no headroom at ss_cold
----------------------------------------------------

At L = 0.13 um the pair needed W of about 160 um to leave the DAC 0.35 V at
ss_cold, because the body effect raises the threshold. At L = 0.35 um the
kit's lower threshold gives a 0.375 V tail at W = 60 um (``interp_law``,
ss_cold).

2.2 Conducting device in triode at ss_hot
-----------------------------------------

With R_L = 490 ohm the conducting pair device, its gate at vdd, ran in
triode at ss_hot (vds - vdsat = -0.03 V). R_L was cut to 450 ohm and C_L
raised to about 8.2 pF to keep tau, which leaves +0.011 V at ss_hot and
lowers the crossing slope to 0.117 mV/ps.

2.3 Dummies at half width over-neutralized
------------------------------------------

Dummies of half the pair width left a small residue of the opposite sign.
The null of an idle pair is at 0.47 W (28 um), which leaves 0.026 mV peak to
peak at tt against 2.46 mV without dummies.

2.4 The law bends more than the tail model says
-----------------------------------------------

With the bench tail capacitance raised from 1 to 50 fF the bow hardly moved,
and ideal clock legs with no common-mode dip still left 2.4 LSB. The bow
follows the pair length instead (-3 LSB at mid-scale for L = 0.25 um, +3 LSB
at code 16 for L = 0.5 um), so the switching of the pair itself, and not the
tail alone, sets it. L = 0.35 um balances the two. ``interp_law`` gives INL
2.12, 2.35, 2.22 and 2.14 LSB at tt, ss_cold, ss_hot and ff_cold with ideal
tail currents, and a scratch run with the real DAC 3.1 LSB at tt. Not fixed
in the first cut.

2.5 Balanced start half a ramp off
----------------------------------

Starting the decks with cki at its rising crossing left the integrating
load half a ramp off its steady waveform, and code 0 read 86 ps early four
periods later. Both clocks now sit at their common mode until 200 ps, where
the steady waveform of code 0 crosses its middle (``tools/schedule.py``).

2.6 Code steps leave a slow error
---------------------------------

Every code step injects charge into the integrating loads, which then decays
with the load time constant: about 1.7 ps of phase for each unit of code
change in the first period, falling by 0.8 a period at tt (scratch run of
the core with an ideal probe comparator, whole sequence). Moving the step
time by 40 ps either way changed it by less than 10%, so the meeting point
of the two codes' waveforms is not the cause. With two settle periods the
code read twice differed by 31 LSB, with twelve by 4 LSB. The decks now give
12 periods after a step of up to 16 codes and 20 after a larger one, and the
sequences re-read a code after a small step. The charge that a step moves
between the tails, and the cells switched off for one inverter delay on a
rising bit (1.3), are the suspects.

2.7 A control-mode measure keeps seven digits
---------------------------------------------

A ``meas`` in a control block kept seven digits, 0.1 ps at 300 ns, which is
too coarse for DNL. Delays in ``interp_law`` are taken with trig and targ,
and the phase decks write their waveforms for ``tools/phase.py``.

2.8 Slow bias start in the phase decks
--------------------------------------

The first phase decks ramped iref from zero at t = 0, so the operating point
had no bias and the cells took about 130 ns to reach their current. The
phase decks now hold iref at 62.5 uA from the operating point, and only the
start-up deck ramps it.

2.9 The bleed source cannot reach 0.12 V of Vdsat at ss_hot
-----------------------------------------------------------

The PMOS bleed sources (1280 um by 1 um a side) report 0.156 to 0.18 V of
Vdsat at ss_hot for every size from W/L = 640 to 1600 (``loads``), so the
plan's 0.12 V is out of reach. At ff_cold the bleed touches triode by 11 mV
at the waveform peaks (``interp_law``). The bleed was kept, with its DC
margin of 31 to 78 mV over the corners.

2.10 The balanced operating point misreads the load
---------------------------------------------------

With both pairs half on, the AC load read 904 ohm and 2.0 ns at tt, because
the pairs' own output resistance sits across it. The ``loads`` bench now
steers the pairs, as in operation, and reads 1447 ohm and 3.78 ns.

2.11 The bleed's output resistance cost slope
---------------------------------------------

The bleed's finite output resistance takes the load from 1.9 kohm to
1.45 kohm at tt and 1.05 kohm at ff_cold. The first load capacitors
(2 pF) then gave 2.32 ns at ff_cold, under the 2.5 ns that the law needs,
and C_L was raised to 2.5 to 2.76 pF. The crossing slope fell to 0.34 to
0.42 mV/ps against the plan's 0.5 mV/ps.

2.12 The bleed ratio set the common mode at ss_hot
--------------------------------------------------

A bleed mirror ratio of 6.4 put the output common mode at 0.803 V at
ss_hot, below the converter's 0.84 V. A ratio of 6.74 (19 fingers against
eight cell units) gives 0.848 V there and 1.177 V at ff_cold.

2.13 The law with the real DAC stays near 2 LSB
-----------------------------------------------

The law of pi_core with pi_bias (``interp_law``, each code settled) reads
INL of 2.20, 1.98, 2.77 and 2.46 LSB at tt, ss_cold, ss_hot and ff_cold,
against 1.2 LSB in the plan's budget. It is an S shape, about +2 LSB at
codes 16 to 32 and -1 LSB at codes 96 to 112, as the tail-charge mechanism
predicts. Recorded attempts at tt: a clock swing of 0.25, 0.3 and 0.4 V a
leg gave 2.20, 2.32 and 3.05 LSB, so the swing is 0.25 V; a pair length of
0.3 um gave 1.98 LSB (scratch run, tt only).

2.14 Pair size and tail capacitance move the law little
-------------------------------------------------------

A third attempt on the law (``interp_law``, scratch trials at tt) gave the
following INL: pairs of 48 um by 0.3 um, 2.06 LSB; 40 um by 0.25 um,
2.04 LSB; 60 um by 0.3 um, 1.98 LSB; DAC cascodes of 2 um fingers at
0.25 um, which cut the conducting tail from 1002 to 800 fF, 2.23 LSB; a
fixed 150 fF cap_cmim on each tail, 2.89 LSB. So the code-dependent part of
the tail capacitance buys nothing, while the fixed part, seen by the weak
pair, drives the hump at codes 16 to 48. The 60 um by 0.3 um pair read
1.98, 1.80, 2.41 and 2.30 LSB at the four corners, but its ss_hot reading
did not settle within the bench's windows (0.159 LSB). The whole-chain
INL at tt has the opposite sign at those codes (-2.47 LSB at code 48,
``whole``), so a smaller law hump alone was not expected to lower it, and
the 0.35 um pair is kept. The trial was not run in the whole chain. A bleed device of 2 um length lost
output resistance, because its headroom at ff_cold (138 mV) shrank, and the
same headroom rules out a bleed cascode. Narrower DAC switches, which
target the idle tail's junction, were not run.

2.15 Pair offset and the duty cycle over mismatch
-------------------------------------------------

This is the third recorded attempt on ``duty_mismatch``. A scratch deck
built from the netlist of ``interp_law`` (pi_core with pi_bias, tt, codes 0,
64 and 127, each settled 20 periods) ran once as drawn and once with 2 mV in
series with the gate of xmi_p, and read the duty cycle of out_p - out_n at
its zero crossings. At a clock swing of 0.25 V a leg the 60 um pair leaves
15 uA in its off device at code 0 on the flat part of the clock, and the
pair's differential current there moves by 0.92 uA per mV of offset. The
loads integrate this DC imbalance into a level shift, which moves the rising
and falling crossings apart. The duty moved by 1.54% per mV at code 0,
0.59% at code 64 and 0.05% at code 127, close to the 1.7% per mV that the
whole chain gave (3.12). The same offset also shifts the switching instants
of the pair, which adds a part that no swing or width tried removes.

Larger swings and wider pairs were tried in the same deck, with the dummies
kept at 0.47 of the pair width. The offset sigma of a pair comes from a DC
Monte Carlo of one pair on a 1 mA tail (200 draws, tt, the kit's mismatch
models), and the duty share is the product of the sensitivity at code 0 and
that sigma. The tail is its lowest level at code 0 at ss_cold. The law is
``interp_law`` and the INL is ``whole``, both at the corner named, and
figures in parentheses are from 2.13 and 3.12. The following table lists
every candidate.

.. list-table::
   :header-rows: 1

   * - Pair, swing a leg
     - Off device at code 0, tt
     - Duty per mV at codes 0 / 64 / 127
     - Offset sigma, duty share
     - Tail at ss_cold
     - Law at tt / ss_hot
     - Whole INL at tt
   * - 60 um, 0.25 V (as drawn)
     - 15.0 uA
     - 1.54 / 0.59 / 0.05%
     - 1.17 mV, 1.80%
     - 0.445 V
     - 2.20 / (2.77) LSB
     - (1.52 LSB)
   * - 60 um, 0.3 V
     - 3.6 uA
     - 1.12 / 0.49 / 0.05%
     - 1.17 mV, 1.31%
     - 0.431 V
     - (2.32) LSB / not run
     - not run
   * - 60 um, 0.4 V
     - 0.16 uA
     - 0.90 / 0.43 / 0.05%
     - 1.17 mV, 1.05%
     - 0.409 V
     - (3.05) LSB / not run
     - not run
   * - 120 um, 0.25 V
     - 4.1 uA
     - 1.20 / 0.59 / 0.06%
     - 0.86 mV, 1.03%
     - 0.484 V
     - 2.79 LSB / not run
     - 1.54 LSB
   * - 120 um, 0.3 V
     - 0.85 uA
     - 0.97 / 0.53 / 0.06%
     - 0.86 mV, 0.83%
     - 0.470 V
     - 3.45 / 2.99 LSB
     - 1.54 LSB, code 127 unsettled
   * - 120 um, 0.4 V
     - 0.04 uA
     - 0.83 / 0.48 / 0.06%
     - 0.86 mV, 0.72%
     - 0.445 V
     - not run
     - not run

Every pair is 0.35 um long. The 120 um pairs have 16 fingers and 56 um
dummies of 8 fingers. At 0.4 V the flat
part carries almost no offset current, yet 0.8 to 0.9% per mV remains at
code 0. The wider pair costs law INL at codes 16 to 48, as a larger fixed
tail capacitance does (2.14), while the whole chain stays at 1.54 LSB
because that hump partly cancels the converter's error of the opposite sign.
At ss_hot the 120 um pair at 0.3 V keeps its conducting device 58 mV out of
triode (84 mV as drawn), and its law did not settle within the bench's
windows (0.42 LSB).

The 120 um pair at 0.3 V had the smallest duty share of the candidates
with a law run, and ``mismatch`` (tt, draws 1 to 10, schematic) read a duty
cycle of 46.42 to 55.87%, with 13 of 39 readings outside 47 to 53%, and
dnl_64 of -0.228 to +0.176 LSB. Code 127 of draw 7 did not settle (1.38 LSB
left, its block means still rising), and code 127 of ``whole`` at tt did not
settle either, where the drawn pair reads 0.088 LSB. The as-drawn pair ran
draws 7, 9 and 10 of the same bench (scratch runs) for comparison. The
following table gives the duty at codes 0 and 127 of those draws.

.. list-table::
   :header-rows: 1

   * - Draw
     - As drawn, code 0 / 127
     - 120 um at 0.3 V, code 0 / 127
     - 120 um at 0.25 V, code 0 / 127
   * - 7
     - 51.60 / 49.44%
     - 50.09% / no reading
     - 50.32 / 49.17%
   * - 9
     - 52.98 / 55.79%
     - 54.41 / 55.87%
     - 54.32% / no reading
   * - 10
     - 50.21 / 43.95%
     - 49.01 / 46.42%
     - 49.24 / 45.96%

The 120 um pair at 0.3 V cut the change of duty between code 0 and code
127 within a draw to at most 2.6% (6.3% as drawn in draw 10), but the worst
readings hardly move. Draws 1, 6 and 9 read 53.1 to 55.9% at all four
codes within 1.5% of each other, so a part common to every code sets them:
the converter's offset of 2.15 mV sigma at 0.55% per mV (3.12) gives 1.2%
sigma by itself, and the rest of the common part was not broken down. The
120 um pair at 0.25 V ran the same ten draws and read 45.97 to 55.13%, with
12 of 38 readings outside and dnl_64 of -0.222 to +0.182 LSB. Code 127 did
not settle in draws 5 and 9 (block means still moving by 0.01 to 0.02 ps a
block), although ``whole`` at tt settled to 0.033 LSB with that pair.

No candidate is kept. The row is missed with every pair tried, both 120 um
candidates leave code 127 unsettled in some draws, and every 120 um pair
raises the law at tt from 2.20 to 2.79 LSB or more, over the 2.5 LSB of the
core's own row ``core_inl``. The common part must be cut before the pairs'
share (1.8% sigma at code 0 as drawn) decides the row.

3. Converter and buffers
========================

3.1 Gates biased from their own stage were slow to start
--------------------------------------------------------

Biasing each input gate from its own stage output made start-up far too slow
once the stage reached a rail. The gates are now biased from a stiff replica
trip node through 7.8 kohm.

3.2 A narrower replica shifted the trip point
---------------------------------------------

A replica narrower than the stages sat at another trip point, and the stage
gain turned the difference into a common-mode error that saturated the
chain. Every inverter is now m copies of one unit.

3.3 Duty correction at the gates stored the start-up charge
-----------------------------------------------------------

Feeding the gate bias from the loop filter stored the coupling charge of the
start-up on the filter capacitor and left a slow tail. The correction is now
injected at the stage-1 outputs.

3.4 An always-on duty loop cannot work
--------------------------------------

With still clocks the chain gain (75 dB) is far above the running duty gain
(about 19), so a loop that is always closed is either unstable when still or
too weak when running. An activity detector now closes the loop only while
``out`` toggles, so it is open with the clocks still.

3.5 The first detectors misbehaved
----------------------------------

A detector built from switches conducted steadily when ``out`` parked at
mid-rail, and was replaced by an AC-coupled pulse detector. In one mismatch
draw ``out`` sat at 0 to 0.42 V and that detector never closed the loop, so
the output stayed stuck; a 2 um detector device fixed that draw (46.5% duty,
still drifting at 100 ns). Hysteresis and latch versions of the stages got
stuck and never toggled.

3.6 Converter too slow for the law and for the slow corners
-----------------------------------------------------------

Self-biased inverter stages at their trip point have about 9.1 GHz of
gain-bandwidth at tt and 2.3 GHz at ss_cold, so the converter's linear part
spreads its response over more than 100 ps, against a plan of 15 ps. The
input's slope changes 1.56c ps before and (200 - 1.56c) ps after the crossing
of code c, so the converter's delay differs by about 21 ps (13 LSB) between
the end codes and mid-scale (scratch runs at tt). At ss_cold the stage NMOS
runs in weak inversion and the gain at 1.25 GHz is 1.5 dB, at ss_hot 19 dB,
and ckout does not toggle at either (``d2s_tran``). Longer channels doubled
the current without speeding the stages. A faster, current-biased front end
is the fix under way. The bench ``d2s_tran`` of these runs was replaced
by ``d2s_delay`` in the second revision.

3.7 A duty loop moves the sampling edge after every code step
-------------------------------------------------------------

The converter's duty loop filtered ckout over 100 ns and trimmed the stage-1
offset. A code step disturbs it, and while it settles it moves the falling
edge, which is the sampling instant: in the whole-chain run at tt the duty
wandered from 45 to 55% and the code read twice differed by 22 LSB, against
13 LSB with the loop held open. The loop and its activity detector were
taken out. Offset now reaches the duty only after the preamp's gain of
about 3, and the duty spread over mismatch is an open row.

3.8 The resistive preamp did not remove the code-dependent delay
----------------------------------------------------------------

Two resistively loaded NMOS stages (gain about 1.7 each at tt) ahead of the
coupling took the converter to 7.75 dB of gain at 1.25 GHz at ss_cold (from
1.5 dB), but ckout still does not toggle there, and the delay still differs
by 28.6 ps between code 0 and code 64 at tt (the first cut's ``d2s_tran``, emulated load).
Node-by-node timing puts only about 3 ps of that in the preamp; the rest
arises in the single-ended inverter stages, whose inputs still swing only
about 150 mV when they switch. Their cross-coupled loads added about 10 ps
of it and were removed. More gain in fast resistive stages, so that the
inverters switch already saturated, is the next step.

3.9 The first DC-coupled limiter was far too slow
-------------------------------------------------

The second revision's converter is a chain of rppd-loaded NMOS stages fed
straight from the loads, then a pair with a PMOS mirror load and no loop.
Its first version (two limiter stages, a 32 um by 0.5 um input pair on
2.4 kohm for offset) toggled at every corner, but the code-dependent delay
of ``d2s_delay`` read 8.85, 9.42, 13.30 and 8.58 LSB at tt, ss_cold,
ss_hot and ff_cold. Each linear stage spent about 100 ps, so the chain was
still linear when the slope kink of each code arrived, and a pole of
100 ps turns a kink 100 ps away into about 13.5 ps. A cascode with its gate
at vdd pushed the input pair into triode at the 1.01 V common mode and was
removed, and an inverter behind the mirror stage sat below its trip point
at ss_cold and was removed too.

3.10 Speed against offset in the first stage
--------------------------------------------

Twelve variants of the limiter were run at tt with ``d2s_delay`` (most on a
reduced set of codes in scratch runs). A small first stage reached
2.9 LSB of code-dependent delay but 7.1 mV of offset; a 32 um by 0.5 um
first pair gave 3.6 to 5 LSB at 2.3 to 3.5 mV; the first stage's area sets
about 2 mV of a 2.3 mV offset in every variant. The design kept (a 64 um by
0.4 um pair on 1.1 kohm, then four small stages at high current density)
reads 2.98, 3.27, 6.56 and 1.99 LSB at tt, ss_cold, ss_hot and ff_cold,
with 1.72 mV of offset sigma over 30 draws at tt, at 1.47 mA. Two effects
remain: the first stage's pole of about 70 ps turns the kinks before the
crossing into about -4.4 ps at codes 16 to 48, and stages 2 to 5 are still
linear when the kinks after the crossing arrive at codes 96 to 112
(+4.1 ps). At ss_hot the rppd-referenced tails lose about a third of their
current, so the error doubles there. A tail reference that does not fall
at ss_hot, or more first-stage current, is the next step.

3.11 The tail reference drifted after the balanced start
--------------------------------------------------------

The tail reference node moved by about 0.3 mV over six periods after the
balanced start, as the tails drew their switching charge, and the delay
drifted with it (``d2s_settle`` 0.168 LSB at ss_hot). A 1.6 pF gate
capacitor on the reference holds it (0.009 LSB). A wide 8 um by 1 um mirror
that would have held the current at ss_hot loaded the reference fourfold
and failed the settle check at tt (0.225 LSB).

3.12 Faster first stages and a tail reference from pi_bias
----------------------------------------------------------

This is the third recorded attempt on ``d2s_code_delay``. Crossing times
taken at every stage output of the converter on the load of ``d2s_delay``
(scratch runs, eight codes) showed where the error arises. At tt the first
stage's drain node, half of whose 50 fF is the second stage's gate, turned
the kinks before the crossing into -2.65 LSB at code 32 before the second
stage. The kinks 25 to 50 ps after the crossing (codes 96 to 112) grew by
about 0.5 LSB at every later stage, because the limiter is never driven
into hard limiting. The last limiter output still ramps over about 100 ps
on each side of its crossing, and the pairs of stages 3 to 5 stay linear
over most of the swing. At ss_hot the mirror stage and the first inverter
add about 2.5 LSB more at code 96, because the PMOS mirror turns off slowly.

The converter now mirrors its tail reference from vbp of pi_bias through 16
bleed fingers, so that its current follows the iref pin and no longer
(vdd - Vgs)/R of an rppd resistor. pi_d2s gains the port vbp. The first
stage has 16 tail units on 0.75 kohm (gain 3.3 at 4.4 GHz at tt, against
3.6 at 2.9 GHz), the second stage five units on 1.8 kohm, and the third
stage four units on 2.3 kohm. The mirror diode is 8 um wide against 6 um
for the output device, and the first inverter's NMOS is 1 um. The following
table compares ``d2s_delay`` before and after the change. Every other row of
the bench holds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code delay before
     - Code delay after
     - Converter current after
     - Duty after
   * - tt
     - 2.98 LSB
     - 2.40 LSB
     - 1892 uA (1524 uA before)
     - 50.4%
   * - ss_cold
     - 3.27 LSB
     - 2.30 LSB
     - 1682 uA
     - 48.3%
   * - ss_hot
     - 6.56 LSB
     - 4.53 LSB
     - 1620 uA (1033 uA before)
     - 48.5%
   * - ff_cold
     - 1.99 LSB
     - 1.72 LSB
     - 2055 uA
     - 52.0%

The row is still missed at every corner, and ss_hot still reads about twice
tt although its current now falls by only 14%, because its stages run at
lower mobility and the output stage adds most of the difference. The input
offset rose from 1.72 to 2.15 mV sigma over 30 draws at tt (``d2s_ac``),
because the first pair runs at a higher current density and lower gain. A
second pair of 1 um2 a side (instead of 2 um2) read 2.97 mV, and the trials
that brought the offset back to about 1.85 mV (a 4 um2 second pair, or a 96
um first pair) each added 0.2 to 0.4 LSB of code delay at tt.

The whole chain at tt (``whole``, schematic) now reads INL 1.52 LSB
against 2.47 LSB, 3.78 mW of supply power against 3.34 mW, duty 50.3 to
50.4% and a settle figure of 0.088 LSB (limit 0.1 LSB). The other corners of
``whole`` were not run.

The duty drift with code within one mismatch draw comes from the offset of
the interpolator pairs, not from the converter. Scratch runs of
``mismatch`` (two draws at tt, with and without 2 mV in series with the
gate of the in-phase pair's positive device) moved the duty by +3.4% at
code 0, +1.5% at codes 63 and 64 and +0.1% at code 127 in both draws, and
the phase of code 0 by 13.7 ps. Each pair's offset therefore moves the duty
by about 1.7% per mV at the codes where that pair carries the current, so
code 0 follows the in-phase pair and code 127 the quadrature pair. The
integrating load turns the small change of the pair's current pulse width
into a differential level, which the crossing sees as a time offset about
ten times larger. By comparison, 4 mV at the converter input moves the duty
by 2.2% (0.55% per mV), and equally at codes 0 and 127 (48.2% at both
against 50.4%, ``d2s_delay`` load, scratch run).

The other trials (scratch runs at tt unless noted) did no better:

- A cascode with its gate at vdd on the first pair sat with its source at
  0.49 V, because of the body effect, so the pair ran in triode and the
  stage gain fell to 0.43.
- A 32 um by 0.8 um first pair of the same area was slower (77 ps of group
  delay against 72 ps) at a gain of 2.5.
- Capacitors that neutralize the first pair's gate-drain capacitance added
  as much capacitance to its drain node as they removed. The group delay of
  the first stage alone at 1 GHz rose from 38 to 46 ps (20 fF) and 53 ps
  (40 fF).
- Wider pairs in stages 3 to 5, which limit at a smaller input, loaded the
  stage before them and read 3.37 LSB.
- Smaller and faster stages 2 to 5 (2.25 mA in all) held the error at the
  third stage to 0.83 LSB, but ckout read 4.67 LSB, because the output
  stage, driven by a weaker fifth stage, added up to 4.7 LSB.
- A smaller PMOS mirror and a first inverter with a higher trip point cut
  ss_hot to 4.23 LSB, but took the duty cycle to 40.6% at tt and 29.8% at
  ss_hot.

A linear part whose impulse response has a spread sigma moves the crossing
of code c by the slope change (2c/128 of the slope) times the part of the
response that lies more than 1.56c ps beyond its mean. For a Gaussian
response the worst code then reads about 0.001 sigma^2 ps (sigma in ps), so
the 0.4 LSB of the row needs the converter to stay linear for no more than
about 25 ps rms from its input to the stage where it limits, at every
corner. The present chain stays linear for about four times that. Reaching
the row needs a limiter that switches fully within a few tens of ps of the
crossing. The resistive stages reach about 10 GHz of gain-bandwidth each,
and the converter now draws about 0.37 mA more than before at tt, which
leaves little of the 4 mW limit for faster stages.

3.13 The converter's reference shared the slow bleed gate
---------------------------------------------------------

The slow drift of note 4.14 comes from two bias nodes. Scratch runs of
``whole`` at tt (code 0, 44 periods, schematic) with the bias nodes saved
showed it. When the clocks start, the tails step from their balanced
level, and the cascode gates of the 130 cell units couple that step into
vbc, which rose by 5 mV and then recovered with a time constant of about
12 ns, since its 16 uA diode drives all those gates. The step reached vbp,
the gate of the bleed sources and of the converter's reference, through the
bleed cascode and the bleed devices' drains. vbp holds about 2 900 um2 of
gate and recovers over some 30 ns, and the converter's tail currents
followed it. The phase read block changes of +0.036, +0.028, +0.023 and
+0.020 ps (a ratio of about 0.8 a block), the same at every code.

Two changes remove it. The cascode bias now runs 64 uA through a 1:4
mirror (same density, same vbc), so vbc recovers in about 3 ns. This alone
left +0.006 and +0.004 ps a block at the end of the run. The converter's
reference is now a diode of its own in pi_bias (port vbd: three cascoded
cell units into seven bleed fingers, about 54 uA a converter unit), which
nothing but the converter loads. With an ideal source at that node in
place of vbp the block changes fell to 0.0005 ps, and with the new diode to
+0.008, +0.004, +0.003, +0.002 and +0.001 ps (about 0.6 a block). The
load common mode still creeps with vbp by about 4 uV a period, which the
converter does not see. The supply grows by about 0.1 mW, and the phase
decks run 28 periods a code again.

3.14 Duty at ss_hot on the extracted core
----------------------------------------

In the integration run on the extracted core, with the converter's own
reference diode (3.13), the duty cycle of ``whole`` at ss_hot read 46.54 to
47.74% (lowest at code 80) against the 47% of row duty, while ff_cold read
51.54 to 51.78%. The extracted load has a lower crossing slope than the
schematic's (0.338 against 0.383 mV/ps at tt), and the slow turn-off of the
mirror stage at ss_hot turns that into a shorter high time. The first
restoring inverter's PMOS went from 2.7 um to 2.4 um, which lowers its trip
point. On the emulated load of ``d2s_delay`` (12 periods, scratch runs)
this raised the duty from 48.46 to 49.54% at ss_hot and from 51.88 to
52.42% at ff_cold, and 2.2 um gave 50.37 and 52.84%; the code delay moved
by under 0.03 LSB.

The same run found ``d2s_settle`` at ff_cold at 0.114 LSB: at code 108 the
last two block changes were both 0.0054 LSB (8.5 fs), a slow common drift
just above the 0.005 LSB floor, which the bench bounds by 20 times the last
change when the ratio reaches 0.95. The bench now runs 12 periods a code
in place of 8, and reads 0.022 LSB there (scratch run).

3.15 The converter tails in saturation broke the duty and the law
------------------------------------------------------------------

The ``margins`` bench reads the least vds - vdsat of the converter tails in
the crossing state of code 64 at -45.7, -132.4, -214.1 and +131.7 mV at tt,
ss_cold, ss_hot and ff_cold (schematic converter, extracted core). Every
tail unit is 2 um by 1 um at about 54 uA, with a vdsat of 0.41 V at ss_hot,
while the tail nodes sit at 0.14 to 0.23 V. Three attempts were made on a
working branch, each judged in the chain (``signoff sim`` of ``whole`` and
``margins``):

1. Wider units alone. At W/L 16 the vdsat falls to 0.20 V, and at W/L 32 or
   64 only to 0.16 to 0.18 V, the model's weak-inversion floor, so xt2, xt4
   and xt5 still read -8 to -52 mV at ss_hot.
2. Longer pairs (0.35, 0.2, 0.22, 0.18 and 0.16 um) with 13 reference
   fingers lift the tail nodes and gave 52.7 mV at ss_hot, but the INL of
   the chain rose to 2.53 LSB at tt and 3.72 LSB at ss_hot, and the duty at
   ss_hot fell to 45.6 to 47.7%.
3. Units of 16 um by 0.25 um, 14 reference fingers in place of 16 and 3 um
   pairs in stages 4 and 5 give at least 92 mV at every corner (216, 126,
   92 and 341 mV) at 1.80 mA at tt, and the supply stays at 3.90 mW. The
   duty rose by about 2%. Trimmed with the output mirror device (4.7 um) and
   the restoring inverter (2.1 um), it read 47.38 to 48.67% at ss_hot and
   52.98 to 53.26% at ff_cold, so row ``duty``, met until now, missed at
   ff_cold, and the restoring inverter at 2.2 um took ss_hot to 46.90%. The
   INL of the chain rose from 1.79 to 2.18 LSB at tt, and at ss_cold code 48
   read -2.79 LSB against the 2.5 LSB of row ``inl``, met until now, because
   the converter's code-dependent delay no longer cancels the law's hump.

The converter of the second revision therefore stays, and row
``d2s_tail_margin`` stays open with its figures. A converter with
saturated tails has to be designed together with the law (the INL budget
of the plan), and its duty spread between ss_hot and ff_cold must stay
under the 6% window.

3.16 The DAC stack has no margin at the slow corners
----------------------------------------------------

At the lowest tail voltage of a running clock (``margins``, codes 0 and
127) the DAC sources read 14.1 mV at ss_cold and 23.5 mV at ss_hot, and
the cascodes 14.4 mV at ss_cold and -59.8 mV at ss_hot, against 30 mV. The
margins of source and cascode add up to about 41 mV at ss_hot, code 0,
where the pair needs about 60 mV, and the sum does not depend on where the
level shift of pi_bias puts the foot, so pi_bias alone cannot meet both.
At ss_hot cell 0 at code 127 reads -60 mV while the other cells read about
11 mV, which points at its drive or its wiring. The rows
``dac_source_margin`` and ``dac_cascode_margin`` stay open. The
switch-drop comment of ``pi_dac_cell`` now gives the running drop (96 to
102 mV, not 47 mV).

3.17 The bleed loses its margin at ff_cold
------------------------------------------

The bleed sources keep 44.8, 64.4 and 68.4 mV of vds - vdsat at tt, ss_cold
and ss_hot in the crossing state, but 26.3 mV at ff_cold, under the 35 mV
that the end codes need to keep them saturated at the top of the swing (a
load node moves by about 34 mV a side). A bleed reference of twice the
current was tried with the faster bias of 4.27 and left it at 26.3 mV, so
row ``bleed_margin`` stays open.

3.18 The duty cycle rose with the supply at fast corners
--------------------------------------------------------

``signoff sim`` of ``whole`` at ff_cold with the temperature at 105 C
(row ``duty_fast_hot``, fast transistors at 1.32 V and 105 C, extracted
core) read 53.18 to 53.37% against 53%. Scratch runs of the whole chain
(codes 0 and 80, 24 periods from a fixed start) at every crossing of tt, ss
and ff with 1.08 and 1.32 V and -20 and 105 C put every crossing between
ss at 1.08 V and 105 C (48.0%) and ff at 1.32 V and 105 C (53.4%). The
duty rose by about 2.7 points from 1.08 to 1.32 V at each process, and by
1.1 points from -20 to 105 C with fast transistors at 1.32 V.

The fifth limiter stage swung about 0.48 V at tt and less with bcs
resistors. That did not steer the output pair fully at fast corners and
1.32 V, so the off device kept conducting and the PMOS mirror never turned
off (its gate rose only to 0.45 V below vdd). The mirror output then fell
only to 0.35 V, against 0.12 V at ss_hot, and its falling edge reached
the trip point of the restoring inverter late. The following changes were
tried, each judged by the spread between ss_hot, code 80, and ff at 1.32 V
and 105 C, code 0 (5.4 points as built in these runs).

1. A higher trip point of the restoring inverter (PMOS 4.8 um, NMOS 0.5
   um, or an NMOS 0.3 um long) widened the spread to 7.8, 9.2 and 5.9
   points, because the slow edges at ss_hot move further than the fast
   ones.
2. Other mirror sizes (output device 8 um, diode 6 um, both 4 um, or 12
   and 9 um) gave 4.2 to 6.5 points, with the centre moved by up to 4
   points that the trip point would have to take back, widening the spread
   again. A 5 or 10 kohm resistor across the mirror diode took the duty down
   by 4 to 10 points and widened the spread to 7.8 points.
3. Fifth-stage loads of 1 um by 14, 16, 18 and 20 um gave 4.3, 3.5, 2.9 and
   2.5 points. In ``whole`` at the four corners 18 um read 48.71 to 51.97%,
   but the slower stage raised the code delay at ss_hot to 4.99 LSB and
   the INL there to 3.00 LSB (2.74 LSB before). An output pair of 4 um
   left 4.7 points and 12 um 7.9 points, and the narrow pair lowers the
   tail node of the output stage.

The fifth stage now has loads of 0.5 um by 9 um, about 1.5 times the
resistance of the old ones in half the area (0.67 V of swing at tt), and
the output pair is 5 um wide. In ``whole`` (``signoff sim``, extracted
core) the duty reads 50.10 to 50.50% at tt, 49.00 to 49.35% at ss_cold,
48.72 to 49.50% at ss_hot, 50.76 to 51.01% at ff_cold and 51.47 to 51.75%
at ff, 1.32 V and 105 C. Over the twelve crossings of the scratch runs
(30 periods) it reads 48.86 to 51.75%. The INL reads 1.86, 2.24, 2.79 and
1.21 LSB and the code delay 3.91, 4.11, 4.90 and 3.48 LSB at tt, ss_cold,
ss_hot and ff_cold, and the supply 3.85 mW at tt. The output stage's tail
reads -224.0 mV of vds - vdsat at ss_hot in ``margins`` (-166.7 mV
before), now the least of the converter tails there (-214.1 mV before).

4. Benches
==========

4.1 The plan's step time adds the tail charge in the load
---------------------------------------------------------

A code step moves the tail voltages, and the charge that this takes leaves
through whichever pair device conducts. At 100 ps (mod 400 ps) after a
rising crossing of cki, where the plan steps the codes because the steady
waveforms of two codes meet there, the two pairs point to opposite outputs,
so the charge of the two tails adds in the load. In the whole chain at tt
the code read twice differed by 11.2 LSB with the step at 100 ps and by
1.0 LSB with the step at 300 ps, where both pairs point the same way
(scratch runs of ``whole``, 12 settle periods, converter without its duty
loop). The decks keep the plan's step time, since at 300 ps the waveforms of
two codes do not meet and the span read 184 ps against 193 ps; they give
each code 16 periods to settle, 24 after a step of more than 16 codes, and
30 from the balanced start, and the charge that a step injects is being cut
in the DAC instead.

4.2 The noise estimate does not fit the DC-coupled preamp
---------------------------------------------------------

``benches/noise.sp`` takes ``.noise`` at the operating point with both pairs
steered, referred to the converter input. With the preamp DC-coupled to the
load nodes, that operating point saturates the preamp, so the referred noise
read 0.03 to 0.58 V rms over the corners, and the slope measure of the
transient found no crossing of ``v(out_p) - v(out_n)`` (``signoff run``, all
four corners). The stretch row ``jitter`` is therefore not measured in this
cut. The estimate needs the preamp biased at its crossing state, for
example by steering the two pairs to opposite outputs at code 64.

4.3 Where a code step is clean depends on the DAC's own delay
-------------------------------------------------------------

A scratch bench of pi_bias and pi_core with the plan's clocks fitted the
error that each code step leaves one period later (E0, all steps of a run
fitted together with one decay rate, 0.80 a period at tt). With the first
cut's drivers, stepping 0 to 63 left -54 ps and 63 to 0 left +82 ps at the
plan's 100 ps, and E0 of a 16-code step swept from -32 ps at 50 ps to +3 ps
at 150 ps, so it depends strongly on the step time. The plan's step time
assumes a DAC that switches at once; the code inverters, switch gate charge
and tail nodes add 160 to 180 ps, which puts the clean point near 320 ps
(mod 400 ps) at tt, about 30 ps earlier at ss_cold and 15 ps later at
ff_cold. A second cut of the switch drive, in which every unit has its own
sel and seln driver of equal delay and spare drivers give every code pin the
same load, cuts the worst E0 at tt to 4.4 ps at 320 ps, and the 63 to 64
carry to 2.5 ps, with the DC figures of the DAC unchanged (``dac_dc`` at tt
and ss_cold). It needs the step time moved with it and has not been run
through the phase benches, so it is not in the signed-off tree yet.

Three other attempts were withdrawn: dummy switches that cancel the switch
gate charge (they added 250 to 300 fF a tail and bent the law by 1 to 1.5
LSB at codes 32 to 48), make-before-break drive from cross-coupled NAND gates
(both tails rose by 140 mV and E0 grew to +67 ps), and skewed inverters for a
high crossing (-11 ps on the 63 to 64 carry). Per-bit drivers sized with the
bit weight loaded each code pin by its weight behind the 50 ohm source, so
bit 6 switched about 17 ps after bit 0.

4.4 The first cut needed 85 periods a code to settle
----------------------------------------------------

Read from its own operating point, code 0 of the first cut at tt still had
0.12 LSB left after 76 periods, because the converter's AC coupling and
bias started from the balanced state with a mode of about 0.93 a period.
The DC-coupled converter of the second revision has no such node. In the
whole chain at tt the block means of every code change by under 0.25 ps
between the last blocks of a 32-period run (``whole``, schematic).

4.5 Each code now runs from its own operating point
---------------------------------------------------

A code step injects charge that no step time removes at every corner
(1.6), so the phase decks no longer step the codes. Each code is set by
``alterparam``, simulated from its own operating point with the clocks
balanced, and started where its steady load waveform crosses its middle.
The settle check replaces the re-read codes: from the last block means of
four periods each it bounds what is left by the geometric remainder, and a
code whose means do not decay gives no reading. At first, steps under
0.002 LSB counted as settled, and two mismatch draws lost their code 127
reading, whose means moved by 0.004 to 0.008 LSB a block with no clean
ratio. Such steps lie under a third of the reading's measured accuracy, so
steps under 0.01 LSB are now bounded as if the slowest mode of the chain
(the bias filter, 0.86 a block) were decaying, which gives at most 0.09 LSB
over the 30 draws.

4.6 A free time step misreads the phase
---------------------------------------

Against a reference run at a 0.25 ps maximum step (``make accuracy``, whole
deck at tt, 8 periods a code, first cut), a free step misread a code by
10 LSB and a 5 ps maximum step by 0.30 LSB; 1.5 ps read within 0.035 LSB at
1.7 CPU s for each simulated ns, and is the setting of every phase deck.
ngspice keeps one maximum step through a transient, so the start-up deck
cannot free the step during its supply ramp and runs the whole ramp at
2 ps. The reltol of a deck is overridden by the configuration's option
line, which comes first. On the second revision the same 1.5 ps step reads
code 48 0.072 LSB off the reference (24 periods at tt), over the 0.05 LSB
aimed at, and the reference run of the whole deck does not finish within
the bench's 25 minutes (it stopped after code 48).

4.7 The start-up ramp was too short
-----------------------------------

After a 250 ns ramp and 50 ns of still clocks, ckout of the first cut
flipped at 272.6 ns at tt while the supply current was still falling. The
clocks now stay still for 100 ns after the ramp.

4.8 The jitter estimate needs a balanced crossing state
-------------------------------------------------------

At code 64 the two tails differ by one unit, so with the pairs steered to
opposite outputs the loads sit 11 mV apart and the limiter saturates. The
``noise`` bench now holds cki steered and ckq a little short of it, found
by bisection until the loads are within 20 uV, takes ``.noise`` at the
last limiter stage, and divides by that node's slope in a running
transient. A first transient started from the still state, with both
pairs pointing the same way, took longer than the run to recover.

4.9 The 0.25 ps run is no reference to 0.05 LSB
-----------------------------------------------

The 0.25 ps run of all nine codes of ``whole`` at tt, split into three
scratch decks of three codes (32 periods, about 5 CPU minutes a code), is
complete. Against it the 1.5 ps step read the codes -0.049 to +0.075 LSB
off, and a 1 ps step -0.074 to +0.044 LSB, with code 0 moving the wrong way.
The differences hold still from the 18th period on, and thinning the
reference to a 1.5 ps spacing moves no reading by more than 0.001 LSB, so
the interpolation of the reading plays no part. Code 0 reads 0.104 LSB
lower at 0.125 ps and 0.092 LSB lower at 0.25 ps with reltol = 1e-5 than in
that run, so the 0.25 ps run at the configuration's reltol of 1e-4 is
itself about 0.1 LSB off. At 1.5 ps the reltol changes neither the reading
nor the Newton iterations.

A second reference at 0.25 ps and reltol = 1e-5 (nine codes, 20 periods,
scratch configuration) agrees with the 0.125 ps run within 0.012 LSB at
code 0 and takes 64 600 time points a code. Against it the candidates
read as follows (whole at tt, 20 periods, schematic). Every run takes about
three Newton iterations a time point and rejects none, so its cost follows
its time points.

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes 0 to 127 off the reference
     - Time points a code
   * - gear, 1.5 ps
     - +0.044 to +0.054 LSB
     - 11 100
   * - gear, 1 ps
     - +0.007 to +0.022 LSB
     - 16 500
   * - trapezoidal, 1.5 ps
     - +0.010 to +0.014 LSB
     - 11 100
   * - trapezoidal, 2 ps
     - +0.019 to +0.023 LSB
     - 8 500
   * - trapezoidal, 2.5 ps
     - +0.030 to +0.036 LSB
     - 6 900
   * - gear, 5 ps, trtol = 1
     - +0.17 to +0.34 LSB (against the first reference)
     - 5 800

The phase decks now integrate with the trapezoidal rule at a 2 ps maximum
step, which keeps every code within half of the 0.05 LSB aimed at with
three quarters of the points of the former setting. The method is set by
``option method=trap`` in the control block that ``tools/schedule.py``
writes, which overrides the configuration's gear for those runs alone (code
0 and code 96 read the same as under a configuration set to trap). Every
other bench keeps gear. ``make accuracy`` takes its reference at 0.125 ps.

4.10 A lifted hold moved the start error the wrong way
------------------------------------------------------

The clocks held balanced put both tails about 55 mV below their steered
level, and the jump at the start kicks vbc by 3.6 mV, which then relaxes
at about 0.9 a period (probe of code 48 at tt). Holding both legs of each
clock 55 mV higher, so that the balanced tails sit at their steered level,
moved the reading after 18 periods from -0.121 to +0.189 LSB at code 16 and
from +0.338 to +0.572 LSB at code 96 (``whole`` at tt, scratch runs), so
the kick is not what sets the start error. The hold was left at the
middle.

4.11 Each code starts at its measured shift
-------------------------------------------

From its balanced start each code's reading decays at 0.79 a period, the
load's 3.8 ns, from a start error that depends on the code: -5.4 ps at
code 16, -0.2 ps at code 64, +14.5 ps at code 96 and +16.5 ps at code 112
(fitted to the 0.25 ps run of ``whole`` at tt; the core alone gives the
same shape). Codes 96 and 112 therefore set the run length, with 0.36 LSB
left after 18 periods. Moving the start by 4 ps moves the start error by
3.7 to 4.2 ps at codes 16, 64 and 112, so ``tools/schedule.py`` now shifts
the start of each code by a table fitted at tt (``START_SHIFT_PS``).
With it every code of ``whole`` at tt reads within 0.012 LSB of its
32-period value from the 18th period on, and every code of ``carry`` is
within 0.032 LSB at 20 periods (scratch runs at 24 periods, 1.5 ps).
The shift does not follow the corners or the mismatch draws. At ss_hot the
codes start +2.7 to +8.1 ps off and at ss_cold -3.8 to 0 ps off, and after
24 periods codes 80 and 96 at ss_hot leave 0.116 LSB, over the 0.1 LSB of
the settle rows. Two mismatch draws at tt start up to 14.6 ps off, decay at
0.745 a period and leave 0.199 and 0.183 LSB after 20 periods, 0.058 and
0.049 LSB after 26. The phase decks therefore run 28 periods a code, and
the carry deck, at tt without mismatch, 20. With the trapezoidal rule at
2 ps (4.9) the settle figures read as follows (``signoff sim`` runs of the
committed stimulus, schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - settle_lsb
   * - whole at tt, ss_cold, ss_hot, ff_cold
     - 28
     - 0.076, 0.088, 0.056, 0.070
   * - carry at tt
     - 20
     - 0.087
   * - mismatch, draws 1 and 2
     - 28
     - 0.039, 0.032

Several of these bounds come from block steps under the 0.01 LSB floor
(4.5), read as if the slowest mode were decaying, and not from a decay left
in the reading.

4.12 Where the time of a CI run goes
------------------------------------

A run of ngspice costs in proportion to its time points: every phase deck
takes about three Newton iterations a point and rejects none, so the point
count is set by the maximum step alone. The spec check of a CI run holds the
following points before and after the changes of 4.9 and 4.11 (counts from
``rusage all`` of scratch runs, a 32-period code run of the former setting
taking 17 800 points, a 28-period run 11 900 and a 20-period run 8 500; the
start-up points are estimated from its maximum step).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Points before (thousands)
     - Points after (thousands)
   * - mismatch (30 draws, 4 codes)
     - 120 code runs
     - 2140
     - 1430
   * - whole (4 corners, 9 codes)
     - 36 code runs
     - 640
     - 430
   * - carry (14 codes)
     - 14 code runs
     - 250
     - 120
   * - startup (4 corners, 600 ns)
     - 4 runs
     - 1200 (2 ps)
     - 800 (3 ps)

The mismatch draws are over half of the run. With four to seven runs on
the machine, a 28-period code run now takes about 29 CPU s (1.3 CPU s per
simulated ns, against 2.2 before), a start-up run 403 s at tt and 409 s at
ss_hot, and the carry deck about 290 s, which is the longest phase run. At
3 ps the start-up deck reads settle_ns = 29.83, 49.15, 90.00 and 21.73 ns at
tt, ss_cold, ss_hot and ff_cold, against 29.8, 49.9, 90.0 and 21.7 ns at
2 ps in the last CI run, so at most one period apart, with the same still
current and no still toggle. The 0.5 LSB band that settles it is far wider
than the step error.

4.13 The core alone misses core_inl on the schematic
----------------------------------------------------

``benches/core.sp`` drives pi_core with pi_bias as the whole chain does
(clocks and code pins through 50 ohm, iref through 50 ohm, the wire loads
of pi_top) and loads it with pi_d2s, pi_buf and the switch. It reads the
rising zero crossing of out_p - out_n, so the converter's code-dependent
delay (row d2s_code_delay) is left out. On the schematic it reads
core.inl_lsb = 2.51 LSB at tt and 2.98 LSB at ss_hot, against the
2.5 LSB of row core_inl, with the largest INL at codes 16 and 32 (+2.25 and
+2.51 LSB at tt) and -0.83 LSB at code 112, the S shape of the law
(2.13, 2.14). These are ``signoff sim`` runs at the committed settings
(28 periods, trapezoidal rule at 2 ps), with settle_lsb = 0.089 at tt and
0.040 at ss_hot. The whole chain reads 2.47 LSB at tt in the same
settings, so there the converter takes a little off the core's bow.

4.14 The converter fed from vbp drifts for longer
-------------------------------------------------

With the converter of 3.12, whose tails mirror vbp, the phase decks at
28 periods left codes unsettled in the signoff run of the integration
tree: codes 0, 112 and 127 of ``whole`` at tt read block means that rise
by 0.002, 0.015 and 0.019 ps from block to block, with no decay, and code
127 left 0.24 LSB at ff_cold and 0.20 LSB at ss_cold; five of the 30
mismatch draws lost code 0. The same deck with gear in place of the
trapezoidal rule reads the same drift (0.015 and 0.019 ps at code 0), so
it is no artefact of the integration. Run for 44 periods, every code of
``whole`` at tt and ff_cold decays at about 0.8 a block and leaves 0.056 to
0.088 LSB (``signoff sim`` runs, schematic). The slow mode was not traced
to its node; vbp, which holds the gates of both bleed sources and of the
converter's reference, is the first suspect. The phase decks other than
``carry`` now run 44 periods a code. Note 3.13 traces it to vbc and vbp and
removes it.

4.15 Device probes of the schematic void the runs on the extracted core
-----------------------------------------------------------------------

With pi_core simulated from its merged extracted netlist in
``signoff/pi.toml``, ``loads`` stopped at tt with "no such device or model
name n.xcore.xinterp.xbleed_p.nsg13_lv_pmos", and signoff voided the run.
The flat netlist names its devices after Magic's fingers (the bleed source
on out_p is X0 there), so no probe of a schematic device name can serve
both netlists. ``loads`` and ``interp_law`` now read the bleed source and
the in-phase pair device from twins of the same size in the deck, whose
gate, drain and source follow the core's nets (vbp, out_p, out_n, cki_p and
the tail net xcore.tail_i) through unit-gain voltage sources, so the twins
load nothing in the core. A twin carries neither the drawn junctions nor a
mismatch draw. Neither bench runs with mismatch, and their figures are
currents and saturation margins at the bias, which the junctions do not
set. On the schematic at tt (``signoff sim --schematic``) the twins give
every figure of ``loads`` to the last digit (bleed_p_ua = 407.31,
bleed_n_ua = 405.73, bleed_vdsat_mv = 132.54 and bleed_margin_mv =
52.359), and ``interp_law`` reads saturation_v = 0.151435 and
bleed_saturation_v = 0.0106895 V against 0.151434 and 0.0106897 V from
the probes. Its phases move by up to 2 fs and its INL from 2.11693 to
2.11728 LSB, most likely because the device charges of the twins also
steer the time step.

4.16 Leaving out the smallest wiring capacitors saves no time
-------------------------------------------------------------

The merged extracted core holds 916 wiring capacitors, 357 of them under
0.1 fF between two signal nets (11.4 fF in all). Code 64 of ``whole`` at
tt, run alone at 44 periods from the run folder of the extracted core,
took 84.4 CPU s with every capacitor, 84.1 CPU s with those 357 left out
and 75.8 CPU s with no wiring capacitor at all. Leaving out the small ones
moved the phase of the code by +0.19 ps (0.12 LSB) and gained nothing, so
the merged netlist keeps every capacitor that Magic finds.

4.17 The order of the benches does not move the start-up runs
--------------------------------------------------------------

The four start-up runs of the clean-clone CI started 1278 to 1391 s into
the spec check of ``signoff/pi.toml`` and ended it at 1927 s, with four
cores idle for their last 8 minutes. signoff submits its runs in the order
of the ``[[spec]]`` rows, those of the locked limits first, and not in the
order of the ``[[bench]]`` entries: in that run ``stability`` started
before ``noise``, as its row comes first, although its bench entry comes
after. Replaying the runs of that CI with the times of the extracted core
and ``carry`` at 44 periods (4.18) gives about 2170 s for the spec check,
and about 2050 s if the start-up runs went first, but the project cannot
reorder the locked rows, so the bench entries were left as they were.

4.18 The carry deck does not settle in 20 periods on the extracted core
-----------------------------------------------------------------------

``carry`` ran 20 periods a code, enough on the schematic at tt, where the
start shifts of ``tools/schedule.py`` were fitted (4.11). On the merged
extracted core (``signoff sim`` at tt) its block means still rose by 0.15
to 0.31 ps between the last two blocks at codes 0 to 32, leaving up to
0.171 LSB at code 16 against the 0.1 LSB of row settle_carry, so
``tools/phase.py`` gave no DNL figure and every dnl_carry row went
unmeasured. The load of the extracted core is slower (4.40 ns against 3.78
ns in ``loads``), and its phases in ``whole`` lie 1.8 to 3.5 ps later than
the schematic's, so the start shifts miss by more. Run for 44 periods, as
the other phase decks are, every code leaves 0.032 to 0.089 LSB, and the
carries read -0.028 to +0.005 LSB. The carry deck now takes RUN_PERIODS,
which multiplies its simulated time by 2.2 (892 against 503 CPU s in these
two runs). Once the drift of 4.14 was removed (3.13), the decks were tried
at 28 periods in the integration run: on the extracted core, codes 80 and
96 of ``whole`` at ss_hot still left 0.107 and 0.127 LSB, decaying at about
0.55 a block from a start 1 to 2 ps further off than at tt. RUN_PERIODS is
now 32.

4.19 Step accuracy on the converter with its own reference
----------------------------------------------------------

``make accuracy`` measured the trapezoidal rule at 2 ps again on the
converter of 3.13, at tt on the schematic, 20 periods a code, against the
reference at 0.125 ps (reltol 1e-4, the configuration's). Every code reads
later than the reference, by +0.024 (code 112) to +0.053 LSB (code 64),
and the difference from code 0 lies within -0.006 and +0.023 LSB. The
figures that the rows take are phases from code 0 and differences of
phases, so they carry at most 0.03 LSB of step error. The absolute reading
of codes 16, 32 and 64 is 0.0006 to 0.003 LSB over the 0.05 LSB aimed at.
The reference took 62 minutes of one core with five to seven runs on the
machine, and the step was kept, as 1.5 ps would add a third to the CI time.

4.20 A mismatch draw far from the fitted start
----------------------------------------------

In the integration run at 32 periods, draw 20 of ``mismatch`` on the
extracted core read code 127 at 769.3 ps against about 795 ps in the other
draws, and code 0 11 ps late, so its span was 161 ps. The offsets of the
interpolator pairs in that draw move the end codes (note 2.15), and code
127 started 26 ps from its steady phase. Its block means still rose by
0.754, 0.360 and 0.178 ps (a ratio of 0.49), which left 0.111 LSB against
the 0.1 LSB of row settle_mismatch, so that draw gave no DNL. The mismatch
deck now runs 40 periods a code (``BENCH_PERIODS`` in
``tools/schedule.py``), two blocks more than the other phase decks.

4.21 No operating point for one code at a crossed corner
--------------------------------------------------------

In ``make crossings`` on this revision, ``d2s_delay`` at ss_cold_fastpass
(ss, 1.08 V, -20 C, fast passives) found no operating point for code 32:
gmin stepping, source stepping and the transient start all failed, and the
last iteration held NaN on the thermal nodes of the kit's rsil and rppd
resistors. The other 18 codes ran and toggled, and the same corner ran
every code before the converter took its own reference diode (3.13). Code
32 alone failed again in scratch runs with rshunt = 1e12, gmin = 1e-10,
50 gmin and source steps, and a nodeset on the converter output or its
inputs, so the cause is not found and nothing is fixed. The corner gives no
code delay, and the case is listed in ``signoff/pending`` (``crossings``).

4.22 The operating point of the floating hold node
--------------------------------------------------

At ss_cold, five of the nine codes of ``whole`` and six of the nine of
``core`` found their operating point only through ngspice's transient
fallback, which drops every ``.ic`` without a message. With the fallback
switched off (``optran 1 1 1 0 10u 0``) the failure dump of code 0 named
only the hold node of the switch load and its capacitor. The node floats
behind the off switch while ckout is low, so its leakage balance is
ill-defined at -20 C. A ``.nodeset`` did not help, because gmin stepping
discards it. Every phase deck now holds the node at vdd/2, the level that
the switch samples, with ``.ic``, and every code of ``core`` at ss_cold then
converged by gmin stepping in about 200 iterations (scratch op deck). The
control blocks keep the fallback switched off, so an operating point that
Newton, gmin and source stepping all miss voids the run, and each reading
checks at t = 0 that the hold node started within 1 mV of its source.

4.23 The steady crossing is not the best start
----------------------------------------------

The start-shift table fitted at tt on the schematic was replaced by a first
pass of five periods in the same deck, from the ideal law, whose load
crossings in periods 2 to 4 give the steady crossing by Aitken's
extrapolation. Starting the reading there left 0.03 to 6.8 ps of start
error at tt (``whole``, scratch run), because a balanced start reaches the
steady waveform only at a code-dependent offset from it, 0 to 7 ps at tt
and up to 20 ps at ss_hot. The start is therefore moved by the error left
at period 4 over the start sensitivity of that period. With a fixed
sensitivity of 0.51, fitted at tt and ss_cold, the corrections of 15 to
30 ps that codes 80 to 127 need at ss_hot overshot by a fifth, and those
readings needed 21 to 33 periods. The sensitivity is now 0.94 times the
cube of the ratio that the first pass measures, which brought codes 0 to
64 at ss_hot to 13 to 15 periods (``signoff sim`` runs of ``whole`` on the
extracted core). Codes 96 and 127 at ss_hot, and 0, 96 and 127 at ss_cold,
still need 27 to 33 periods. A start with the clocks at their steady
levels and ``.ic`` on the load nodes at the steady crossing was tried at
tt (scratch run): it left code 0 5 ps off, code 64 0.8 ps and code 96
-0.25 ps, no better, and was not kept.

4.24 Readings of a fixed length settled too late or too early
-------------------------------------------------------------

With the first pass, 18 periods a code in blocks of four left codes 0, 96,
112 and 127 of ``whole`` at ss_cold 0.11 to 0.33 LSB, while codes 16 to 80
had settled well before, and the decks as a whole ran only about 10% fewer
periods than at 32 a code. Each reading now pauses after 13 periods and then
every block of two periods, and stops once its own estimate passes: the
geometric rule of ``tools/phase.py`` on the load crossing under 0.03 LSB,
and every bias node decaying with at most 10 uV left, or at 33 periods.
``tools/phase.py`` then judges the written run by its full rule, on both
phases and with the bias drift. The clocks kick the bias nodes when they
start, by up to 0.3 mV (vbp), and the kick peaks 2 to 3 ns later, so no
reading settles before 13 periods. On the previous converter, at tt, the
codes stopped after 13 to 27 periods, 19 on average.

4.25 The bias bound read clean decays as a slow mode
----------------------------------------------------

Under the first rule for the bias nodes, block steps under 5 uV were
bounded as if the slowest bias mode (0.93 a block of four periods) were
decaying, so vbd of code 0 at tt, stepping 5.29, 3.62 and 2.44 uV (a clean
ratio of 0.67), was bounded at 48 uV and the bias part of every code read
0.11 to 0.20 LSB. The block means still decay geometrically at steps of
about 1 uV (vbd of code 127: 1.63, 1.08 and 0.72 uV), so the floor is now
ngspice's vntol of 1 uV, and the slow ratio is taken for the block length in
use. A node whose steps stay above the floor without decaying has not
settled: vbp of code 127 at tt, after 33 periods, still stepped 0.53, 0.67
and 0.75 uV, a slow mode emerging from under a faster one of the other sign.

4.26 Full-length sensitivity runs cost a quarter of a deck
----------------------------------------------------------

The three sensitivity runs first ran as long as a reading. They now run six
periods from the start of code 64, and the phase shift against code 64 over
the same periods is extrapolated to its final value. Dividing the shift by
the share that the slowest load passes in those periods overstated the vbd
sensitivity of the sampling edge 2.5 times (4.7 against 1.9 ps/mV at tt),
because a shift of the converter's own delay needs no load memory and is
complete at once. The final shift is now the intercept of a line through
the shifts against 0.86 to the power of the period, which is exact for a
converter shift and for the slowest load and overstates a faster one. At tt
it gives 1.90 ps/mV, against 1.90 ps/mV from full-length runs.

4.27 Faster bias nodes rang
---------------------------

The reference's filter resistor was cut from about 2 kohm to about
130 ohm, so that the 11 pF of cell gates settle with 1/gm of the
reference, and the bleed reference was doubled. The slowest bias constant
(``margins``, a 1% step of iref) fell from 44.6 to 22.7 ns at tt and from
50.7 to 27.6 ns at ss_hot, still over 25 ns, and the reference loop's
phase margin fell from 112 to 129 degrees to 91 to 94 degrees. In the
phase decks vbn and vbp then overshot the kick of the clock start by 3 uV
and rang back, which the settle rule reads as a node that has not decayed,
so readings ran to 25 to 33 periods in place of 17 to 23 (``whole`` at tt
and ss_hot). The bias of the second revision stays, and the start-up ramp
is ten times its slowest constant instead: 550 ns against the 50.7 ns of
ss_hot, held by row ``bias_tau``.

4.28 The start-up deck's clocked run starts from the still operating point
--------------------------------------------------------------------------

The start-up deck ran 250 ns of ramp, 100 ns of still clocks and 250 ns of
clocked run in one transient at a 3 ps maximum step, which cost about a
quarter of the CI time. It now runs twice. The ramp run holds the clocks
still over a 550 ns ramp and 200 ns after it at a 20 ps step (100 CPU s at
ss_hot), and gives the still figures. The clocked run starts from the
operating point of the same still state, holds the clocks for 10 ns and
runs them for 120 ns at 3 ps. ``tools/phase.py`` checks that its still
state is the end of the ramp run (ckout on the same rail, supply current
within 2%). With the 42 ns bias, 100 ns after a 250 ns ramp left the
supply current 4% over its operating point (3106.6 against 2977.9 uA at
tt), so the check failed, which led to the longer ramp and still time.
At ss_hot the clocked run now settles in 36.3 ns with no edge while the
clocks are still, and ckout leaves its rest rail by 0.117 V during the
ramp (``signoff sim`` of ``startup``).

4.29 Step accuracy with the first pass and the adaptive reading
---------------------------------------------------------------

``make accuracy`` now runs the whole chain at codes 0, 64 and 127 at tt on
the merged extracted core, with the first pass and the adaptive reading of
the phase decks. The first pass always integrates at 2 ps, so every setting
starts its readings from the same leads. Against the reference at 0.125 ps
(reltol 1e-4, the configuration's), the trapezoidal rule at 2 ps reads codes
0, 64 and 127 0.063, 0.087 and 0.036 ps late (+0.040, +0.056 and +0.023
LSB), so the phases from code 0 lie within -0.017 and +0.016 LSB and the
span within 0.03 ps. 1 ps reads 0.018 to 0.040 LSB off, and 0.25 ps at
reltol 1e-4 0.096 LSB off at code 0, as in 4.9. The reference took about 80
minutes of one core (21.6 CPU s a simulated ns) on a loaded machine. The
absolute reading of code 64 is 0.006 LSB over the 0.05 LSB aimed at, and
the step was kept.

4.30 Mismatch draws whose converter delay drifts
------------------------------------------------

In the signoff run of this revision, with readings that stopped on the load
crossing alone, draws 6 and 17 of ``mismatch`` gave no figure: the load
crossing of their code 0 had settled, while the sampling edge still moved
by 0.011 to 0.013 ps a period, and in draw 6 code 64's edge decayed at 0.85
a block of two periods, so ``tools/phase.py`` found 0.13 LSB or more left.
The converter's delay in those draws drifts with a mode that none of vbn,
vbp and vbd shows. The readings of the chain decks now stop only once the
sampling edge has settled as well, with the stop rule's floor at half of
``tools/phase.py``'s, and draw 6 then ran 35 to 39 periods a code
(``signoff sim`` of ``mismatch`` with 17 draws). In the clean-clone CI run
of commit e3b111a every draw settled (0.016 to 0.065 LSB), but most of the
120 readings ran 31 to 33 periods, against 13 to 25 in ``whole``, so the
mismatch draws took 8685 of the 17 195 CPU s of that run. The node behind
that mode is not found; the converter's tail reference, with its 1.6 pF
gate capacitor, is the first suspect, and saving it beside vbd, with a
fourth sensitivity run, would let the bound see it.

4.31 CI time over its budget
----------------------------

The clean-clone ``.ci/run`` of commit e3b111a took 2852 s on 8 cores and 287
CPU minutes of user time, against 277 for the previous revision and the 150
CPU minutes budgeted. The same tree at commit 85bcadf, run again with the
machine otherwise idle, took 2057 s and 204 CPU minutes with the same
periods and figures. The start-up bench fell from about a quarter of the
time to 1398 CPU s (4.28), ``whole`` ran 1066 periods in place of 1152 and
``core`` 942 in place of 1152, ``carry`` 386 in place of 448, and the emulated-load bench
left CI. The gain went to the settle bound, which now adds the bias drift
and watches the sampling edge: ``mismatch`` read 3618 periods in place of
4800, but its sensitivity runs and the first passes added back most of the
saving, and the readings there are held by the drifting converter delay of
4.30. The attempts of 4.23, 4.24, 4.26, 4.27, 4.28 and 4.30 are recorded,
and the budget stays open in ``signoff/pending`` (``ci_time``).

5. Layout
=========

Every figure in this section comes from the drawn core, through
``make layout`` and ``signoff run signoff/pi_core.toml --only drc,lvs,pex``
unless a note names another run.

5.1 The generator's own vias broke Metal2 spacing
-------------------------------------------------

With its via options on, the kit's MOS generator puts a Metal2 pad on every
gate, source and drain contact. On six trial devices (0.13 um fingers at
0.51 um pitch and wider ones) the kit's deck found 96 M2.b, 32 V1.b and 71
M2.d errors. The generator now draws fingers, contacts and Metal1 only, and
``layout/pi_core.tcl`` joins the gates with a Metal1 bar and the two sets of
diffusion columns with two Metal2 bars under the device.

5.2 Minimum-width fingers are drawn apart from the others
---------------------------------------------------------

Below 0.3 um the generator widens the diffusion at each contact, moves the
contact row 0.135 um below the device origin and spaces the fingers at
0.57 um in place of 0.51 um. Joined as if they were 0.3 um fingers, the
0.15 um pass gates of the drivers gave 974 M1.b, 119 M1.d and 4 M1.a errors.
The MOS procedure now takes those positions for fingers under 0.3 um.

5.3 Single vias fell under the minimum metal area
-------------------------------------------------

A via on a line end or a stacked via left a 0.29 um pad, under the
0.144 um2 minimum of Metal2 to Metal4 (570 M2.d, 8 M4.d and 1 M3.d errors).
Every pad that no wire continues is now 0.4 um square.

5.4 Lines from both sides of a bus met
--------------------------------------

The switch tails rise into bus 2 from below while the pairs' lines drop
into it from above. Where a tail line and a pair line stood within 0.21 um
of each other on different tracks, they overlapped in height (2 M3.b
errors). The switches now reach two tracks of their own at the bottom of
the bus, which join the pairs' tail tracks just left of the switch row.

5.5 Drivers with m on the instance flatten into separate drivers
----------------------------------------------------------------

The schematic gave each bit its driver as ``pi_dac_driver m=k``. The LVS
check flattens that into k drivers with their own inner nets invert and
pass, while the layout draws one driver of k fingers whose inner nets are
shared (108 NMOS groups drawn against 1848 in the schematic). The driver now
takes its weight as ``units=k``, the m of every device, which ngspice
simulates exactly as before. Before and after the change, and with the tail
wire loads removed (5.7), ``dac_dc`` at tt reads the same currents, biases
and saturation margins, and bit errors that differ by less than 1e-8 LSB.
The tail capacitance falls by exactly the 15.0 fF of the removed wire loads
(986.9 fF in place of 1001.9 fF at code 0). ``loads`` at tt reads C_L
2.6104 pF in place of 2.6112 pF and tau 3.776 ns in place of 3.778 ns.

5.6 A substrate tie shorted every common net to vss
---------------------------------------------------

Each array row ties its substrate strip to the Metal5 vss trunk through a
via stack whose Metal4 pad touched the top track of the channel below,
which then carried the common net of the fixed cell xfixed_q. LVS found
three extra devices on vss and could then match none of the nine common
nets. The rows were moved apart, and every row now keeps 1.1 um between its
top track and the next row's tie.

5.7 Wire loads of the schematic are ideal elements
--------------------------------------------------

The DAC carried two ``cparasitic`` wire loads of 15 fF on the tails, which
the LVS check refuses as ideal elements. They are removed from
``circuits/pi_dac.sp``, since the extracted core now carries the real
wiring.

5.8 Tails across the whole switch row
-------------------------------------

In the first floorplan the two switches of every cell stood side by side in
a 314 um row, and the tail tracks ran over the whole 780 um width of the
bus. Extraction gave 231 fF of wiring on tail_i and 266 fF on tail_q. The
switches of a cell are now stacked, the tracks end at their last via, the
two tails take the outer lines of each switch group and the tail bars lie
1.5 um under the common bars. With the cascodes still in the array this
left 136 fF (tail_i) and 140 fF (tail_q), of which 22 fF coupled one tail to
the other and about 43 fF each tail to the common nets.

5.9 Bleed wells tied only at the top
------------------------------------

Each bleed source is a column of four 32-finger devices in one well, first
tied to vdd only above the top device, so the lowest device stood more than
20 um from its tie (6 LU.a errors). A well tie now follows each device.

5.10 Common nets of the array loaded the conducting tail
--------------------------------------------------------

With source and cascode together in each array slot, the common net of a
bit ran through every channel of the array to its switches, and extraction
gave 658 fF of wiring on the common net of bit 6 (about 10 fF a unit). A
conducting switch shows its cell's common node to the tail (1.2), so this
wiring adds to the tail capacitance of every code. The cascodes of a cell
now stand in the switch row under its switches, and the long per-bit wires
sit on foot, under the cascode. Common then carries 135 fF of wiring for
bit 6 and 9 fF for bit 0, foot 506 fF for bit 6, and the tails 131 fF
(tail_i) and 137 fF (tail_q).

5.11 The two output sides were not mirror images
------------------------------------------------

The interpolator was first drawn left to right, with the lines of every
device on its right, and the outputs on neighbouring tracks of bus 2 next
to the clocks. Extraction gave 184 fF of wiring on out_p and 188 fF on
out_n, and cki_p coupled 8.3 fF into out_n but 3.0 fF into out_p, which the
neutralization dummies do not cancel. The out_p side is now the out_n side
drawn mirrored about the axis, the tails meet on the axis, and each output
track runs between two quiet tracks. The outputs carry 195 fF (out_p) and
192 fF (out_n), the tails 123 fF and 124 fF, and cki_p couples 2.2 fF into
out_p and 1.6 fF into out_n (cki_n 2.1 fF into out_n and 1.5 fF into out_p).

5.12 Magic's netlist of single fingers simulates slowly
-------------------------------------------------------

Magic writes each of the 5,174 MOS fingers of the core as a device. A
scratch copy of ``interp_law`` without its device probes, which the
extracted netlist renames, did not finish at tt within the bench's 60
minutes on the extracted core, against about 10 minutes on the schematic.
``tools/fingers.py`` writes the fingers of one size on the same nets as one
device with m equal to their count and the mean junction areas and
perimeters, which leaves 163 MOS devices and every wiring capacitor as
Magic found them (``make extracted``, ``build/extracted/pi_core_merged.spice``).
signoff accepts that netlist as the core's ``extracted`` netlist, and the
same deck ran on it in 8.7 minutes.

5.13 Tail wiring bends the law
------------------------------

On the merged extracted core the scratch copy of ``interp_law`` reads the
following at tt, against the schematic of the same revision.

=================================  ==========  =========  ===========
Figure                             Schematic   Extracted  Extracted,
                                                          no tail wiring
=================================  ==========  =========  ===========
INL (LSB)                          2.12        2.70       2.16
End-code slope (mV/ps)             0.378       0.333      0.334
Settle remainder (LSB)             0.010       0.127      0.050
=================================  ==========  =========  ===========

The last column is the extracted core with the wiring capacitors of tail_i
and tail_q left out. The 123 fF of wiring on each tail thus adds 0.54 LSB
of INL, while the output wiring (195 fF and 192 fF) lowers the slope by 12%
and slows the settling but moves the INL by under 0.01 LSB (2.71 LSB with
the output wiring left out). Of the tail wiring, about 41 fF couples to the
common nets of the cells in the switch row, 25 fF to vss, 18 fF to the
other tail and 16 fF to the outputs. Note 5.14 redraws the tail wiring.

5.14 Tail wiring redrawn
------------------------

In the layout of 5.11 each cell took its two tails up Metal3 lines at the
ends of its line group to two Metal4 tracks at the foot of bus 2, which ran
1 um apart over the 170 um of the switch row. A Metal5 link on the axis
carried each tail to a second track, and the pairs reached that track with
Metal3 lines past the output and clock tracks. Inside every switch both
diffusions ran down in Metal1 to Metal2 bars, so each tail column ran
beside two common columns for about 0.8 um and crossed the common bar.

Common now leaves each switch through a via on its own contact and a
Metal2 bar across the device, and only the tail columns run down, to a
Metal1 bar 1 um under the device (``lift`` in ``mos``). The switches of all
cells, the fixed cells included, stand at one height, so their tail bars
form one Metal1 chain a tail under its row of switches, and no tail line or
track runs along the row. Each chain rises once in Metal5 over the
switches of cell 5, the two risers about 10 um apart, to one of the two top
tracks of bus 2, which lie 3 um apart. Each pair half drops a 3 um Metal3
stub from the middle of its tail bar to its track, and its tail bar sits
1 um under its output bar. tail_q takes the track beside the clocks, which
evens out the two tails. On a 16-finger switch alone (scratch extraction)
the tail columns carried 3.9 fF as first drawn, 2.9 fF with common lifted
and a Metal2 tail bar, and 2.25 fF with the Metal1 bar. The following
table gives the wiring on each tail by the net at the other end, in fF,
from the merged extracted core before and after the change.

==================  ==========  ==========  ==========  ==========
Net                 tail_i      tail_q      tail_i      tail_q
                    before      before      after       after
==================  ==========  ==========  ==========  ==========
Common nets         42.1        45.1        19.5        19.7
vss                 24.8        21.6        13.9        12.7
Other tail          17.9        17.9        0.9         0.9
Outputs             16.3        16.2        10.4        10.2
sel and seln        9.8         13.0        8.6         10.7
Clocks              5.5         4.9         3.1         3.8
vbc                 4.4         0.0         1.9         0.0
Others              2.6         5.3         0.2         0.3
Total               123.4       124.1       58.6        58.2
==================  ==========  ==========  ==========  ==========

About 33 fF of each tail lie on the contact columns of the switches and
pairs themselves, beside the common and output columns and the gates: a
scratch extraction of a copy with every tail bar, chain, riser, track and
stub left out gives 15.8 fF to the common nets, 8.5 fF to the outputs,
5.3 fF to sel and seln, 2.3 fF to the clocks and 1.2 fF to vss a tail. The
wiring proper thus adds about 25 fF, the larger part of it on the two
chains of about 170 um each. The aim of 50 fF a tail is missed. A switch folded about a
shared tail bar would halve the bars, but the row's width is set by the
cascodes, which would have to fold as well, and the taller row would need
substrate ties inside it, so it was not drawn. The upper switch already
stands close to the 20 um from the row's tie that rule LU.b allows.

The kit's deck finds no DRC error, LVS matches, and the core carries
5 669 fF of wiring against 5 773 fF before (``signoff run
signoff/pi_core.toml --only drc,lvs,pex``). The switch row is 9 um
narrower, and the cell measures 599 by 262 um (156 893 um2, against
158 946 um2). The planted fault still fails LVS. ``signoff sim
signoff/pi_core.toml core`` on the merged extracted core reads the
following core.inl_lsb before and after the change.

=========  ==========  ==========
Corner     Before      After
=========  ==========  ==========
tt         2.83        2.36
ss_cold    2.79        2.26
ss_hot     3.35        2.79
ff_cold    3.02        2.63
=========  ==========  ==========

The figures after the change and the one before at tt come from single
runs of the bench, and the other figures before from the signoff run of
the integration tree. The 65 fF taken off each tail lower the INL by 0.39
to 0.56 LSB, most at codes 16 and 32 (+1.97 and +2.36 LSB at tt, against
+2.41 and +2.83 LSB). That is more than the share of those 65 fF in the
0.54 LSB that 5.13 found for all 123 fF with ``interp_law``, and the
coupling to the other tail and to the common nets is what fell most.
core_inl is now met at tt and ss_cold and still missed at ss_hot and
ff_cold. The settle figures read 0.010 to 0.073 LSB.
