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
