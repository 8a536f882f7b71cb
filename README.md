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
alone. Every figure below comes from the clean-clone CI run of this
revision (`.ci/run`, 8 cores), which ran `signoff run` on both
configurations. Each code is simulated from its own operating point, and a
reading counts only when its settle check bounds the error left in it
under 0.1 LSB.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| lsb, mean step (ps) | 1.516 to 1.609 | 1.553 | | | | extracted core | met |
| span (ps) | 190 to 206 | 197.27 | 197.18 | 197.25 | 197.40 | extracted core | met |
| inl (LSB) | at most 2.5 | 1.79 | 2.22 | 2.80 | 1.17 | extracted core | open |
| inl_stretch (LSB) | at most 1 | 1.79 | 2.22 | 2.80 | 1.17 | extracted core | stretch |
| dnl_carry_1 / 2 / 4 / 8 (LSB) | within 0.5 | -0.160 / -0.120 / -0.075 / -0.041 | | | | extracted core | met |
| dnl_carry_16 / 32 / 64 (LSB) | within 0.5 | -0.027 / -0.021 / +0.011 | | | | extracted core | met |
| dnl_mismatch, 30 draws (LSB) | within 1 | -0.238 to +0.547 | | | | extracted core | met |
| edge_rise (ps) | at most 45 | 20.93 | 29.81 | 32.58 | 14.51 | extracted core | met |
| edge_fall (ps) | at most 45 | 18.24 | 26.37 | 28.82 | 12.64 | extracted core | met |
| duty (%) | 47 to 53 | 50.55 to 50.93 | 48.91 to 49.30 | 47.69 to 48.84 | 52.08 to 52.33 | extracted core | met |
| power (mW) | at most 4 | 3.90 | | | | extracted core | met |
| startup, settle_ns (ns) | at most 200 | 64.2 | 84.3 | 116.3 | 28.9 | extracted core | met |
| stability, margin_deg | at least 45 | 121.6 | 112.3 | 128.6 | 118.5 | extracted core | met |
| jitter, stretch (ps) | at most 0.3 | 1.58 | 1.87 | 1.92 | 1.37 | extracted core | stretch |
| core_inl (LSB) | at most 2.5 | 2.36 | 2.25 | 2.78 | 2.62 | extracted core alone | open |
| model rows and agree | | no model yet | | | | | open |

In the Netlist column, "extracted core" means pi_core extracted and
pi_bias, pi_d2s and pi_buf from their schematics. The rows of the
project's own configuration give the following, from the same run.

| Row | Limit | Figure | Status |
|---|---|---|---|
| settle_whole (LSB) | at most 0.1 | 0.089, 0.064, 0.079, 0.088 at the four corners | met |
| settle_carry (LSB) | at most 0.1 | 0.089 at tt | met |
| settle_mismatch (LSB) | at most 0.1 | 0.016 to 0.090 over 30 draws | met |
| duty_mismatch (%) | 47 to 53 | 42.9 to 58.8 over 30 draws | open |
| still_toggles (edges) | 0 | 0 at every corner | met |
| d2s_code_delay (LSB) | at most 0.4 | 2.37, 2.28, 4.50, 1.72 | open |
| d2s_settle (LSB) | at most 0.1 | 0.005, 0.011, 0.004, 0.015 | met |
| d2s_duty (%) | 47 to 53 | 51.12, 49.34, 49.54, 52.42 | met |
| d2s_rise / d2s_fall (ps) | at most 45 | 20.8 / 18.1 at tt, 32.4 / 28.6 at ss_hot | met |

The converter rows (`d2s_*`) come from its own bench, on an emulated load
with the converter's schematic. With the clocks held still after the
supply ramp, the IP draws 3.11 mA at tt (3.12 mA at ss_cold, 2.99 mA at
ss_hot and 3.23 mA at ff_cold), and ckout rests at 0 V with no edge
(`startup`). In the 30 mismatch draws at tt the span reads 161 to 221 ps
and the INL 0.19 to 3.66 LSB, both set mainly by the offsets of the
interpolator pairs, which move the end codes (failure notes 2.15 and
4.20). The main open problems are the converter's code-dependent delay,
which bends the law by up to 4.5 LSB at ss_hot, the law of the core, and
the duty cycle over mismatch. They are described in `doc/failures.rst` and
`doc/design_review.rst`.

The crossed corners (slow and cold on fast passives, fast and hot at low
supply on slow passives, sf and fs, and typical at 1.32 V and 105 C) run
the shortest bench of each block by `make crossings`, outside CI. Their
results are in `doc/design_review.rst`, section 3.6.

The phase decks integrate with the trapezoidal rule at a 2 ps maximum
step. Against a reference at 0.125 ps (tt, 20 periods, schematic, failure
note 4.19) every code reads +0.024 to +0.053 LSB late, and the phases from
code 0, which the rows take, lie within -0.006 and +0.023 LSB of the
reference. On an idle machine the whole chain simulates at about 1.3 s of
one core for each simulated ns on the schematic, and the extracted core
costs 7% more in `whole` and 15% more in `startup`. The decks run 32
periods a code, and `mismatch` 40 (failure notes 3.13, 4.18 and 4.20).
The clean-clone `.ci/run` of this revision, with an empty HOME, took
2826 s (47 minutes) on 8 cores: the spec check of `signoff/pi.toml` 2084 s
and its planted fault 155 s, then the spec check of `signoff/pi_core.toml`
499 s and its planted fault 23 s, the tests, the layout and its extraction
about 1 minute. That is over the 30 minutes aimed at (pending row
`ci_time`). The 30 mismatch draws take most of the CPU time, and the four
start-up runs start only after them (failure note 4.17).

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
