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

This is the second revision of the circuit, on transistors and kit
passives, under the third revision of its verification. PMOS bleed sources
carry most of the load current, so the rsil loads can be large and the
crossing slope rises to about 0.4 mV/ps, and the converter is a DC-coupled
limiter of rppd-loaded NMOS stages with a PMOS mirror stage behind it and
no loop, its tails mirrored from a reference diode of their own in pi_bias.
pi_core (the DAC with its drivers and the interpolator with its loads) is
drawn in Magic and passes DRC and LVS, and both configurations simulate its
extracted netlist: `signoff/pi_core.toml` in the core bench, and
`signoff/pi.toml` in every bench that instantiates pi_core.

The converter is judged in the chain: the whole deck reads each code's load
crossing and sampling edge in the same run, and their difference is the
converter's code-dependent delay on the real load. Each code of a phase deck
starts from a first pass of its own, and its reading stops once its own
settle estimate passes. The settle bound adds the drift left in the bias
nodes vbn, vbp and vbd, turned into phase by sensitivities that each run
measures. A `margins` bench holds the operating margins of the converter
tails, the DAC and the bleed sources, and the bias nodes' slowest time
constant.

Sign-off uses the `signoff` command, which this project needs and does not
contain; only a run whose last line is `SIGNOFF PASS` is signed off. Every
row that is not met yet, and every part that is not built yet (model,
error budget, datasheet), stands in `signoff/pending`, which CI prints.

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

`signoff/pi.toml` simulates pi_core from its drawn layout, extracted by
Magic with its parallel fingers merged, and pi_bias, pi_d2s and pi_buf from
their schematics; `signoff/pi_core.toml` simulates the extracted core
alone. Every figure below comes from the clean-clone CI run of commit
5ef318c (`.ci/run` with an empty HOME, 8 cores), which ran `signoff run` on
both configurations. Each code is simulated from its own operating point,
and a reading counts only when its settle bound, the geometric remainder of
its phase plus the drift left in the bias nodes, is under 0.1 LSB.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| lsb, mean step (ps) | 1.516 to 1.609 | 1.553 | | | | met |
| span (ps) | 190 to 206 | 197.24 | 197.15 | 197.31 | 197.42 | met |
| inl (LSB) | at most 2.5 | 1.86 | 2.24 | 2.79 | 1.21 | open |
| inl_stretch (LSB) | at most 1 | 1.86 | 2.24 | 2.79 | 1.21 | stretch |
| dnl_carry_1 / 2 / 4 / 8 (LSB) | within 0.5 | -0.161 / -0.110 / -0.083 / -0.044 | | | | met |
| dnl_carry_16 / 32 / 64 (LSB) | within 0.5 | -0.029 / -0.000 / +0.009 | | | | met |
| dnl_mismatch, 30 draws (LSB) | within 1 | -0.236 to +0.540 | | | | met |
| edge_rise (ps) | at most 45 | 20.93 | 29.81 | 32.58 | 14.51 | met |
| edge_fall (ps) | at most 45 | 18.23 | 26.37 | 28.80 | 12.61 | met |
| duty (%) | 47 to 53 | 50.10 to 50.50 | 49.00 to 49.35 | 48.72 to 49.50 | 50.76 to 51.01 | met |
| duty_fast_hot (%), ff at 1.32 V and 105 C | 47 to 53 | | | | 51.47 to 51.75 | met |
| power (mW) | at most 4 | 3.85 | | | | met |
| startup, settle_ns (ns) | at most 200 | 32.2 | 35.5 | 36.3 | 24.1 | met |
| stability, margin_deg | at least 45 | 121.6 | 112.3 | 128.6 | 118.5 | met |
| jitter, stretch (ps) | at most 0.3 | 1.59 | 1.87 | 1.83 | 1.41 | stretch |
| core_inl (LSB), core alone | at most 2.5 | 2.35 | 2.23 | 2.78 | 2.60 | open |
| model rows and agree | | no model yet | | | | open |

The start-up row counts from the start of the clocks, code 0, in a run
whose bias settled while the clocks were held still for 200 ns after the
550 ns supply ramp. It is not the time from power-up: after a fast supply
ramp the phase does not settle within 200 ns, because the bias nodes
settle first (bias_tau, 40.8 to 50.7 ns below).

The netlist of every row is the extracted core with pi_bias, pi_d2s and
pi_buf from their schematics, and core_inl is the extracted core alone. The
rows of the project's own configuration give the following, from the same
run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| settle_whole (LSB) | at most 0.1 | 0.046 | 0.037 | 0.029 | 0.029 | met |
| settle_carry (LSB) | at most 0.1 | 0.046 | | | | met |
| settle_mismatch (LSB) | at most 0.1 | 0.014 to 0.077 over 30 draws | | | | met |
| duty_mismatch (%) | 47 to 53 | 42.3 to 58.3 over 30 draws | | | | open |
| still_toggles (edges) | 0 | 0 | 0 | 0 | 0 | met |
| d2s_code_delay (LSB), in the chain | at most 0.4 | 3.91 | 4.11 | 4.90 | 3.48 | open |
| d2s_tail_margin (mV) | at least 50 | -45.7 | -132.4 | -224.0 | 131.7 | open |
| dac_source_margin (mV) | at least 30 | 33.8 | 14.1 | 23.5 | 40.4 | open |
| dac_cascode_margin (mV) | at least 30 | 184.7 | 14.4 | -59.8 | 384.2 | open |
| bleed_margin (mV) | at least 35 | 44.8 | 64.4 | 68.4 | 26.3 | open |
| bias_tau (ns) | at most 55 | 44.6 | 44.5 | 50.7 | 40.8 | met |
| d2s_offset (mV), systematic | within 0.1 | 2e-8 | 3e-9 | 1e-8 | 4e-8 | met |

The INL of the whole chain at tt reads, from code 0 in steps of 16, 0,
-1.02, -1.55, -1.86, -1.75, -0.88, +0.64, +1.36 and 0 LSB. The converter's
code-dependent delay (the sampling edge less the load crossing of the same
code) cancels part of the law's hump, so the chain's INL is lower than the
core's own. The margins are the least vds - vdsat of each group, the
converter tails and the bleed sources in the crossing state of code 64, and
the DAC sources and cascodes at the lowest tail voltage of a running clock
at codes 0 and 127. With the clocks held still after the supply ramp, the
IP draws 2.86 mA at tt (2.69 mA at ss_cold, 2.65 mA at ss_hot and 3.08 mA
at ff_cold), and ckout rests at 0 V with no edge. During the 550 ns ramp
ckout leaves its rest rail by at most 0.13 V at tt, 0.21 V at ss_cold,
0.12 V at ss_hot and 0.43 V at ff_cold. In the 30 mismatch draws at tt the
span reads 161.3 to 220.8 ps and the INL over codes 0, 63, 64 and 127 0.15
to 3.70 LSB, both set mainly by the offsets of the interpolator pairs,
which move the end codes (failure notes 2.15 and 4.20). The main open problems are the converter's code-dependent delay, the
law of the core, the converter's tails in triode, the DAC stack's margin at
the slow corners and the duty cycle over mismatch, described in
`doc/failures.rst` and `doc/design_review.rst`.

The crossed corners (slow and cold on fast passives, fast and hot at low
supply on slow passives, sf and fs, and typical at 1.32 V and 105 C) run
the shortest bench of each block by `make crossings`, outside CI. Their
results are in `doc/design_review.rst`, section 3.6.

The phase decks integrate with the trapezoidal rule at a 2 ps maximum
step. Against a reference at 0.125 ps (`make accuracy`, codes 0, 64 and 127
at tt, extracted core) the codes read +0.040 to +0.056 LSB late, and their
phases from code 0 lie within -0.017 and +0.016 LSB of the reference
(failure note 4.29).

The clean-clone `.ci/run` of commit 5ef318c, with an empty HOME on 8
cores, took 2115 s of wall time (35 minutes) and 13 021 s of user time
(217 CPU minutes), over the 150 CPU minutes budgeted and the 30 minutes
aimed at (pending row `ci_time`). The run of commit 00d9246, which
changed only a comment since, gave the same figures in 2494 s and 256 CPU
minutes on the same machine. The table gives each bench of the 5ef318c run
with its ngspice runs, the codes read, the periods of its first passes
(five a code) and readings (the sensitivity runs of six periods left out)
and the transient CPU time that ngspice reported.

| Bench | Runs | Codes read | Periods | CPU s |
|---|---|---|---|---|
| mismatch, 30 draws at tt | 30 | 120 | 4100 | 6701 |
| whole, four corners and ff at 1.32 V and 105 C | 5 | 45 | 1284 | 2040 |
| core (`signoff/pi_core.toml`), four corners | 4 | 36 | 936 | 1514 |
| startup, ramp and clocked run, four corners | 4 | | 550 ns ramp, 200 ns still, 130 ns clocked | 936 |
| carry, tt | 1 | 14 | 368 | 576 |
| pytest, 353 tests | | | | 146 |

The rest, about 1110 s, is the noise, stability, margins and converter
offset benches, which print no ngspice time, the planted faults, the layout
and its extraction, and signoff's own checks. The readings of `mismatch`
stop after 15 to 49 periods, 31 or more in 65 of the 120, because the
sampling edge of a converter with mismatch keeps drifting after its load
crossing has settled (failure note 4.30), while those of `whole` stop after
13 to 43 periods.

## 4. Layout

pi_core is drawn in Magic by `layout/pi_core.tcl` from the kit's device
generators, and `make layout` writes `build/gds/pi_core.gds`, which is
never committed. The 127 unit current sources and the two half units sit in
a 10 by 13 common-centroid array inside a ring of dummies, and the units of
each bit lie in pairs that are point-symmetric about the array centre.
Above the array runs a row that holds each cell's cascode and steering
switches in its middle, under the pairs, with the switch drivers, spare
drivers and dummy switch gates on either side. The tail diffusions of all
switches join one Metal1 chain a tail under its row of switches, which rises
once in Metal5 to a track under the pairs. The pairs are interdigitated
in the order ABCDDCBA about the differential axis, and the out_p side (its
neutralization dummies, an rsil load of twelve 45 um segments, two cap_cmim
and a 128-finger bleed source) is the mirror image of the out_n side.

The cell measures 599 by 262 um (156 893 um2). In the signoff run of
`signoff/pi_core.toml` the kit's KLayout deck finds no DRC error (antenna
and density rules are not run), and netgen matches layout and schematic
uniquely with 184 devices on each side after parallel devices and series
resistors are merged. Magic extracts 5 174 MOS fingers, 24 rsil segments,
4 cap_cmim and 5 669 fF of wiring, of which 58.6 and 58.2 fF lie on the
tails and 195 and 193 fF on the outputs. `make extracted` merges the
parallel fingers into 163 devices (`tools/fingers.py`), which ngspice runs
several times faster, and keeps every wiring capacitor. The benches of
both configurations simulate that netlist. In `signoff/pi.toml` signoff
first extracts the GDS with Magic once a run, to name the nets after the
schematic and to sum Magic's wiring capacitance, and checks that the merged
netlist matches the schematic in netgen and holds at least half of that
capacitance. DRC and LVS of the layout are checks of
`signoff/pi_core.toml` alone. The planted fault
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
| `make accuracy` | the whole chain at codes 0, 64 and 127 and tt under candidate time steps against a fine reference run |

## 6. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks; `stimulus_*.inc` are generated by `tools/schedule.py` |
| `tools/phase.py` | phases of the load crossing and the sampling edge, settle bound with the bias drift, DNL, INL, converter delay, edges, duty, power and start-up figures from a deck's waveforms |
| `tools/schedule.py` | first pass, reading pass with its stop rule, sensitivity runs and stimulus of the phase decks and the start-up deck |
| `tools/fingers.py` | merges the parallel fingers of the extracted core for simulation |
| `layout/pi_core.tcl` | Magic script that draws pi_core; `make layout` writes `build/gds/pi_core.gds` |
| `tests/` | tests of the tools; `cases/` holds inputs written for them, `faults/` the planted faults |
| `signoff/` | `pi.toml` and `pi_core.toml`, the locked `pi.limits.toml` and `pi_core.limits.toml`, and `pending` |
| `crossings/` | the configuration of the crossed corners |
| `doc/` | design review, failure notes |
