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
is the fix under way.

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
by 28.6 ps between code 0 and code 64 at tt (``d2s_tran``, emulated load).
Node-by-node timing puts only about 3 ps of that in the preamp; the rest
arises in the single-ended inverter stages, whose inputs still swing only
about 150 mV when they switch. Their cross-coupled loads added about 10 ps
of it and were removed. More gain in fast resistive stages, so that the
inverters switch already saturated, is the next step.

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
