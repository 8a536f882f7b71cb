# nisko-phase

nisko-phase is a 7-bit phase interpolator for the sampling clock of a
time-interleaved ADC receiver, in IHP SG13G2 with 1.2 V sg13_lv devices. A
current-steering DAC divides 1 mA between two CML source-coupled pairs, one
driven by the in-phase and one by the quadrature 1.25 GHz clock, whose drains
share one pair of rsil loads with cap_cmim edge shaping. The loads integrate,
so their output is a linear blend of both phases, and code c moves the
sampling edge by c steps of 1.5625 ps across the 200 ps between the two
phases. A converter turns the blend into a single-ended clock, and two
inverters drive the gate of the track-and-hold switch. There is no logic: the
code is a static pin bus.

```
 iref ──> pi_bias ──vbn,vbc──> pi_dac ──tail_i, tail_q──┐
 code[6:0] ───────────────────────^                     v
 cki_p/n, ckq_p/n ──> pi_interp (pairs, rsil, cap_cmim) ──out_p/n──> pi_d2s ──> pi_buf ──> ckout ──> th_load
                      └──────── pi_core ───────────────┘
```

## 1. Status

This is the second revision, on transistors and kit passives. PMOS bleed
sources carry most of the load current, so the rsil loads can be large and
the crossing slope rises to about 0.4 mV/ps, and the converter is a
DC-coupled limiter of rppd-loaded NMOS stages with a PMOS mirror stage
behind it and no loop, its tails mirrored from the bleed reference of
pi_bias. pi_core (the DAC with its drivers and the interpolator with its
loads) is drawn in Magic and passes DRC and LVS; its own configuration
`signoff/pi_core.toml` simulates the extracted core, while
`signoff/pi.toml` still simulates the schematic of pi_core. Sign-off uses
the `signoff` command, which this project needs and does not contain; only
a run whose last line is `SIGNOFF PASS` is signed off. Every row that is
not met yet, and every part that is not built yet (the whole chain on the
extracted core, model, error budget, datasheet), stands in
`signoff/pending`, which CI prints.

## 2. Ports

The top cell `pi_top` has the following ports. The benches drive every
input through 50 ohm with finite edges.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 105 C |
| iref | input | 62.5 uA into the pin, 1 ns rise |
| cki_p, cki_n | input | in-phase clock, 1.25 GHz, CML legs between vdd and vdd - 0.25 V, 40 ps 20-80% edges |
| ckq_p, ckq_n | input | quadrature clock, the same levels, lagging cki by 200 ps |
| code[6:0] | input | static binary code at rail levels, code[6] is the MSB |
| ckout | output | rail-to-rail sampling clock into the gate of the track-and-hold switch |

The phase of a code is the falling edge of ckout at vdd/2 against the rising
zero crossing of cki_p - cki_n at the bench source. With the clocks still,
ckout rests at a rail set by the polarity in which the clocks stopped: low
in the start-up bench, whose clocks are held with cki_p high and ckq_p
high, and high in the converter bench `d2s_still`, whose emulated load is
held the other way.

## 3. Results

All figures come from the schematic (no layout is drawn yet), in the
`signoff run signoff/pi.toml` of `.ci/run` in a clean clone of this
revision on 8 cores. Each code is simulated from its own operating point,
and a reading counts only when its settle check bounds the error left in it
under 0.1 LSB.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| lsb, mean step (ps) | 1.516 to 1.609 | 1.564 | | | | met |
| span (ps) | 190 to 206 | 198.60 | 198.66 | 198.71 | 198.53 | met |
| inl (LSB) | at most 2.5 | 2.47 | 2.94 | 5.45 | 1.39 | open |
| inl_stretch (LSB) | at most 1 | 2.47 | 2.94 | 5.45 | 1.39 | stretch |
| dnl_carry_1 / 2 / 4 / 8 (LSB) | within 0.5 | -0.070 / -0.070 / -0.073 / -0.075 | | | | met |
| dnl_carry_16 / 32 / 64 (LSB) | within 0.5 | -0.071 / -0.043 / +0.051 | | | | met |
| dnl_mismatch, 30 draws (LSB) | within 1 | -0.317 to +0.382 | | | | met |
| edge_rise (ps) | at most 45 | 20.98 | 29.83 | 32.65 | 14.54 | met |
| edge_fall (ps) | at most 45 | 18.22 | 26.37 | 28.83 | 12.61 | met |
| duty (%) | 47 to 53 | 51.09 to 51.15 | 48.76 to 48.84 | 48.50 to 49.20 | 51.28 to 51.29 | met |
| power (mW) | at most 4 | 3.34 | | | | met |
| startup, settle_ns (ns) | at most 200 | 29.8 | 49.9 | 90.0 | 21.7 | met |
| stability, margin_deg | at least 45 | 124.7 | 114.1 | 133.0 | 121.2 | met |
| jitter, stretch (ps) | at most 0.3 | 1.81 | 2.08 | 2.07 | 1.97 | stretch |
| model rows and agree | | no model yet | | | | open |

The rows of the project's own configuration give the following.

| Row | Limit | Figure | Status |
|---|---|---|---|
| settle_whole (LSB) | at most 0.1 | 0.072, 0.075, 0.085, 0.072 at the four corners | met |
| settle_carry (LSB) | at most 0.1 | 0.078 at tt | met |
| settle_mismatch (LSB) | at most 0.1 | at most 0.090 over 30 draws | met |
| duty_mismatch (%) | 47 to 53 | 42.8 to 59.0 over 30 draws | open |
| still_toggles (edges) | 0 | 0 at every corner | met |
| d2s_code_delay (LSB) | at most 0.4 | 2.98, 3.27, 6.56, 1.99 | open |
| d2s_settle (LSB) | at most 0.1 | 0.016, 0.015, 0.021, 0.045 | met |
| d2s_duty (%) | 47 to 53 | 51.11, 48.73, 49.45, 51.24 | met |
| d2s_rise / d2s_fall (ps) | at most 45 | 20.8 / 18.1 at tt, 32.5 / 28.7 at ss_hot | met |

With the clocks held still after the supply ramp, the IP draws 2.69 mA at
tt (2.67 mA at ss_cold, 2.48 mA at ss_hot and 3.13 mA at ff_cold), and
ckout rests at 0 V with no edge (`startup`). The main open problems are
the converter's code-dependent delay, which bends the law by up to 6.6 LSB
at ss_hot, the law itself (about 2 LSB against the 1.2 LSB budgeted), and
the duty cycle over mismatch. They are described in `doc/failures.rst` and
`doc/design_review.rst`.

The crossed corners (slow and cold on fast passives, fast and hot at low
supply on slow passives, sf and fs, and typical at 1.32 V and 105 C) run
the shortest bench of each block by `make crossings`, outside CI. Their
results are in `doc/design_review.rst`, section 3.6.

A whole `.ci/run` in a clean clone took 2726 s, about 45 minutes, on
8 cores (the spec check 43 minutes, the planted fault 1.4 minutes, the
tests under one minute), over the 30 minutes aimed at. The
whole chain simulates at about 4 s of one core for each simulated ns at tt
with every core busy, at a maximum step of 1.5 ps. On the first cut's
circuits that step read every code within 0.035 LSB of a 0.25 ps reference
run (`make accuracy`); on this revision it reads codes 0, 16, 32 and 48
within 0.048, 0.012, 0.045 and 0.072 LSB of the reference (24 periods at
tt, the reference stopping at its 25-minute limit after code 48). The INL
of 2.47 LSB at tt therefore lies within the measured step error of its
limit.

## 4. Layout

pi_core is drawn in Magic by `layout/pi_core.tcl` from the kit's device
generators, and `make layout` writes `build/gds/pi_core.gds`, which is
never committed. The 127 unit current sources and the two half units sit in
a 10 by 13 common-centroid array inside a ring of dummies, and the units of
each bit lie in pairs that are point-symmetric about the array centre.
Above the array runs a row that holds each cell's cascode and steering
switches in its middle, under the pairs, with the switch drivers, spare
drivers and dummy switch gates on either side. The pairs are interdigitated
in the order ABCDDCBA about the differential axis, and the out_p side (its
neutralization dummies, an rsil load of twelve 45 um segments, two cap_cmim
and a 128-finger bleed source) is the mirror image of the out_n side.

The cell measures 608 by 261 um (158 946 um2). In the signoff run of
`signoff/pi_core.toml` the kit's KLayout deck finds no DRC error (antenna
and density rules are not run), and netgen matches layout and schematic
uniquely with 184 devices on each side after parallel devices and series
resistors are merged. Magic extracts 5 174 MOS fingers, 24 rsil segments,
4 cap_cmim and 5 773 fF of wiring, of which 123 and 124 fF lie on the
tails and 195 and 192 fF on the outputs. `make extracted` merges the
parallel fingers into 163 devices (`tools/fingers.py`), which ngspice runs
several times faster, and keeps every wiring capacitor; the benches of
`signoff/pi_core.toml` simulate that netlist. The planted fault
`tests/faults/pi_core_centroid_rank.patch` gives bit 6 62 units and bit 0
three through a slip in the centroid map, and fails LVS.

![Layout of pi_core](doc/pi_core_layout.png)

The picture is drawn by `make layout-plot` (KLayout, `layout/plot.py`).

## 5. Use

Two commands do all set-up from a fresh clone.

| Command | What it does |
|---|---|
| `make sim` | runs the whole-chain bench at tt and prints the phase of each code |
| `make test` | runs the pytest tests, builds the layout of pi_core and its merged extracted netlist, and runs `signoff run` on each configuration in `signoff/` |

`make bench BENCH=carry CORNER=ss_cold` runs one bench at one corner. Both
commands install the Python packages of `requirements.txt` (numpy, pytest)
first. They need ngspice 45, Magic, the IHP SG13G2 kit under `PDK_ROOT`,
`signoff` and GNU make on the machine. `.ci/run` installs make, python3 and pip where
they are missing, prints `signoff/pending`, checks that the generated
stimulus files are fresh, and runs `make test`.

Three targets run outside CI, and their results are recorded in the docs.

| Command | What it does |
|---|---|
| `make step` | settling time to 0.5 LSB after the steps 0 to 127 and 63 to 64, at the four corners |
| `make crossings` | the shortest bench of each block at the five crossed corners of `crossings/crossed.toml` |
| `make accuracy` | the whole deck at tt under candidate time steps against a fine reference run |

## 6. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks; `stimulus_*.inc` are generated by `tools/schedule.py` |
| `tools/phase.py` | phase, settle check, DNL, INL, edges, duty, power and start-up figures from a deck's waveforms |
| `tools/schedule.py` | start phase, run length and stimulus of the phase decks |
| `tools/fingers.py` | merges the parallel fingers of the extracted core for simulation |
| `layout/pi_core.tcl` | Magic script that draws pi_core; `make layout` writes `build/gds/pi_core.gds` |
| `tests/` | tests of the tools; `cases/` holds inputs written for them, `faults/` the planted faults |
| `signoff/` | `pi.toml` and `pi_core.toml`, the locked `pi.limits.toml` and `pi_core.limits.toml`, and `pending` |
| `crossings/` | the configuration of the crossed corners |
| `doc/` | design review, failure notes |
