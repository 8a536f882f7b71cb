#!/usr/bin/env python3
# =============================================================================
# phase.py  phase, linearity, settling and edges from the bench waveforms
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402

# -----------------------------------------------------------------------------
# Waveform columns
# -----------------------------------------------------------------------------
# Each layout maps a signal to the vector name that the deck writes. The
# chain decks reach the core's nodes through the instance xdut.

BIAS_NODES = ("vbn", "vbp", "vbd")

CHAIN = {
    "ckout":  "v(ckout)",
    "out_p":  "v(xdut.out_p)",
    "out_n":  "v(xdut.out_n)",
    "cki_p":  "v(cki_src_p)",
    "cki_n":  "v(cki_src_n)",
    "supply": "i(vdd)",
    "vbn":    "v(xdut.vbn)",
    "vbp":    "v(xdut.vbp)",
    "vbd":    "v(xdut.vbd)",
}

CORE = {
    "out_p":  "v(out_p)",
    "out_n":  "v(out_n)",
    "cki_p":  "v(cki_src_p)",
    "cki_n":  "v(cki_src_n)",
    "supply": "i(vdd)",
    "vbn":    "v(vbn)",
    "vbp":    "v(vbp)",
    "vbd":    "v(vbd)",
}

CLOCKED = {
    "ckout":  "v(ckout)",
    "cki_p":  "v(cki_src_p)",
    "cki_n":  "v(cki_src_n)",
    "supply": "i(vdd)",
}

RAMP = {
    "ckout":  "v(ckout)",
    "vdd":    "v(vdd)",
    "supply": "i(vdd)",
}

WAVE_FILE = "wave.dat"
RAMP_FILE = "ramp.dat"
SENSITIVITY_CODE = 64

# -----------------------------------------------------------------------------
# Limits and constants
# -----------------------------------------------------------------------------

NOMINAL_LSB_PS     = schedule.LSB_PS
CARRIES            = (1, 2, 4, 8, 16, 32, 64)
DUTY_RANGE         = (47.0, 53.0)
SETTLE_LIMIT_LSB   = 0.1
SETTLE_BLOCKS      = 4
PERIOD_SLACK       = 0.1            # edge spacing allowed off one period
STARTUP_PHASE_LSB  = 0.5
FINAL_PERIODS      = 4              # start-up: final phase from the last periods
STILL_NS           = 30.0           # still state read at the end of a still interval
RAIL_MATCH         = 0.05           # ckout of both start-up files, share of vdd
SUPPLY_MATCH       = 0.02           # still current of both start-up files, share
SUPPLY_END_MATCH   = 0.01           # ramp end against the corner's supply

# Phase block steps under SETTLE_FLOOR_LSB lie under half of the reading's
# measured accuracy (0.023 LSB against the reference run), so their ratio is
# noise. They are bounded with the slowest mode of the chain outside the
# bias nodes, the load, which decays at 0.86 a period at ss_hot (its
# slowest corner, design review finding D4). The bias nodes are bounded on
# their own below, so their slower modes are not assumed here.
SETTLE_FLOOR_LSB   = 0.01
NOISE_BAND         = 2.0
LOAD_PERIOD_RATIO  = 0.86
LOAD_BLOCK_RATIO   = LOAD_PERIOD_RATIO ** schedule.BLOCK_PERIODS

# Node block steps under NODE_FLOOR_V, ngspice's vntol, give no readable
# ratio. They are bounded with the slowest bias mode measured, the bias
# filter seen through the iref pin (46 ns, 0.93 a block of four periods),
# which is the mode that a floor on the phase alone would hide. A slow mode
# that overlaps a fast one of the other sign shows growing steps until the
# fast one has gone, so a node whose steps stay above the floor without a
# decay has not settled.
NODE_FLOOR_V       = 1e-6
BIAS_BLOCK_RATIO   = 0.93 ** (schedule.BLOCK_PERIODS / 4)

# The injections move their own node by about 3 to 10 mV. A shift under
# MIN_SHIFT_V, or a set of shifts that hardly separates the nodes, would make
# the solved sensitivities noise.
MIN_SHIFT_V        = 1e-3
MAX_CONDITION      = 1e3


class WaveError(Exception):
    """The waveform file is missing or cannot be read as the bench wrote it."""


class CodeError(Exception):
    """A code's run gives no reading: its output does not toggle once a period."""


class Waves:
    """Time in ps, voltages in V, supply current in A (ngspice's sign); absent signals are None."""

    def __init__(self, time_ps, ckout=None, load=None, reference=None, supply=None, vdd=None, bias=None):
        self.time_ps = time_ps
        self.ckout = ckout
        self.load = load
        self.reference = reference
        self.supply = supply
        self.vdd = vdd
        self.bias = bias or {}


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_columns(path, wanted):
    """{vector name: values} of the wanted columns, found by the names in the header line."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file (did the deck run its wrdata?)")
    lines = path.read_text(errors="replace").split("\n")
    header = [word.lower() for word in lines[0].split()]
    if not header or any(is_number(word) for word in header):
        raise WaveError(f"{path}: the first line is not a header of vector names (wr_vecnames not set?)")
    doubled = [word for word in header if header.count(word) > 1]
    if doubled:
        raise WaveError(f"{path}: header names {doubled[0]} twice")
    if header[0] != "time":
        raise WaveError(f"{path}: header starts with {header[0]}, not time (wr_singlescale not set?)")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveError(f"{path}: header has no column {missing[0]} (header is {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: expected {len(header)} finite numbers, read {len(words)}")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: only {len(rows)} rows of data")

    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase from row to row")
    return {name: data[:, header.index(name)] for name in wanted}


def read_waves(path, layout=CHAIN):
    columns = read_columns(path, ["time", *layout.values()])

    def signal(name):
        return columns[layout[name]] if name in layout else None

    def difference(positive, negative):
        return signal(positive) - signal(negative) if positive in layout else None

    return Waves(columns["time"] * 1e12,
                 ckout=signal("ckout"),
                 load=difference("out_p", "out_n"),
                 reference=difference("cki_p", "cki_n"),
                 supply=signal("supply"),
                 vdd=signal("vdd"),
                 bias={node: signal(node) for node in BIAS_NODES if node in layout})


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Times where value crosses level upward (rising) or downward, by linear interpolation."""
    above = value >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def edge_times(waves, vdd, start, stop, rising):
    found = crossings(waves.time_ps, waves.ckout, vdd / 2, rising)
    return found[(found >= start) & (found < stop)]


def transition_ps(waves, vdd, start, stop, rising):
    """20-80% times of every full ckout edge of one direction inside the interval."""
    low = crossings(waves.time_ps, waves.ckout, 0.2 * vdd, rising)
    high = crossings(waves.time_ps, waves.ckout, 0.8 * vdd, rising)
    first, last = (low, high) if rising else (high, low)
    found = []
    for begin in first[(first >= start) & (first < stop)]:
        ends = last[last > begin]
        if ends.size:
            found.append(ends[0] - begin)
    return found


# Each phase a bench reads: the signal, its level, its direction and the words of its messages
KINDS = {
    "edge": ("ckout", "falls", "fall"),
    "load": ("out_p - out_n", "rises through zero", "rise through zero"),
}

BENCH_KINDS = {"whole": ("edge", "load"), "accuracy": ("edge", "load"), "core": ("load",)}


def bench_kinds(bench):
    return BENCH_KINDS.get(bench, ("edge",))


def output_edges(waves, vdd, kind):
    if kind == "load":
        return crossings(waves.time_ps, waves.load, 0.0, True)
    return crossings(waves.time_ps, waves.ckout, vdd / 2, False)


def reference_phase(waves, edges):
    """Each edge against the last rising zero crossing of the reference before it."""
    references = crossings(waves.time_ps, waves.reference, 0.0, True)
    phases = []
    for edge in edges:
        earlier = references[references <= edge]
        if not earlier.size:
            raise WaveError(f"no rising reference crossing before the edge at {edge:.1f} ps")
        phases.append(edge - earlier[-1])
    return numpy.array(phases)


def wrap_near(value, anchor, period=schedule.PERIOD_PS):
    return value + period * round((anchor - value) / period)


def mean_phase(phases):
    """Mean of phases that may straddle the period boundary."""
    unwrapped = [wrap_near(phase, phases[0]) for phase in phases]
    return float(numpy.mean(unwrapped))


def time_average(time, values):
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(time)) / (time[-1] - time[0]))


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    return time_average(points, numpy.interp(points, time, values))


def duty_pct(waves, vdd, start, stop):
    """High time over period, from each rising edge to the next falling edge."""
    rises = edge_times(waves, vdd, start, stop, True)
    falls = edge_times(waves, vdd, start, stop, False)
    shares = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            shares.append((later[0] - rise) / schedule.PERIOD_PS)
    return 100.0 * float(numpy.mean(shares)) if shares else math.nan


def mean_power_mw(waves, vdd, intervals):
    """Time-weighted mean of the supply power over the intervals."""
    energy, duration = 0.0, 0.0
    for start, stop in intervals:
        inside = (waves.time_ps >= start) & (waves.time_ps <= stop)
        if numpy.count_nonzero(inside) < 2:
            raise WaveError(f"no samples of the supply current between {start:.0f} and {stop:.0f} ps")
        time, current = waves.time_ps[inside], waves.supply[inside]
        energy += float(numpy.sum((current[1:] + current[:-1]) / 2 * numpy.diff(time)))
        duration += float(time[-1] - time[0])
    return -vdd * energy / duration * 1e3


# -----------------------------------------------------------------------------
# Settle check
# -----------------------------------------------------------------------------

def geometric_remainder(means, floor, slow_ratio):
    """Error left in the last of four successive block means, in their unit, or None if it has not settled.

    For a geometric decay with block ratio q = D3/D2 the rest of the series
    after the last block is D3 q/(1 - q). The block before the last three
    must show the same kind of decay, and the larger of the two ratios is
    used, because two modes of opposite sign can stall the means for one
    block and fake a fast decay. Steps under the floor have no readable
    ratio and are bounded with slow_ratio, and a last step under the floor
    after a larger one also keeps the decay that the larger one showed. A
    step under the floor followed by one above NOISE_BAND floors, a ratio of
    1 or more and a negative ratio all give None. A step under the floor
    followed by one inside that band is read as quiet, because steps near
    the floor are set by the integration error and not by a decay.
    """
    steps = [later - earlier for earlier, later in zip(means, means[1:])]
    if len(steps) != SETTLE_BLOCKS - 1:
        raise ValueError(f"the settle check takes {SETTLE_BLOCKS} block means, not {len(means)}")
    slowest = slow_ratio / (1 - slow_ratio)
    first, second, last = steps

    if abs(second) < floor and abs(last) < NOISE_BAND * floor:
        return slowest * max(abs(second), abs(last))

    if abs(last) < floor:
        if abs(first) < floor:
            return None
        ratio = second / first
        if not 0 <= ratio < 1:
            return None
        return max(slowest * abs(last), abs(second) * ratio * ratio / (1 - ratio))

    ratios = []
    for earlier, later in zip(steps, steps[1:]):
        if abs(earlier) < floor:
            return None
        ratios.append(later / earlier)
    if min(ratios) < 0 or max(ratios) >= 1:
        return None
    ratio = max(ratios)
    return abs(last) * ratio / (1 - ratio)


def remainder_lsb(means_ps):
    """Phase part of the bound, in LSB, from block means in ps."""
    return geometric_remainder([value / NOMINAL_LSB_PS for value in means_ps], SETTLE_FLOOR_LSB, LOAD_BLOCK_RATIO)


def node_remainder_v(means_v):
    """Drift left in a bias node after its last block, in V."""
    return geometric_remainder(list(means_v), NODE_FLOOR_V, BIAS_BLOCK_RATIO)


# -----------------------------------------------------------------------------
# One code
# -----------------------------------------------------------------------------

class Track:
    """One phase of a run: its block means, and those of every bias node over the same windows."""

    def __init__(self, kind, edges, waves, blocks):
        self.kind = kind
        self.edges = edges[1:]
        phases = reference_phase(waves, self.edges)
        self.phases = [wrap_near(value, phases[0]) for value in phases]
        self.block_means = [mean_phase(block) for block in numpy.split(numpy.asarray(self.phases), SETTLE_BLOCKS)]
        self.phase = self.block_means[-1]
        self.phase_part = remainder_lsb(self.block_means)

        windows = [(edges[index * blocks], edges[(index + 1) * blocks]) for index in range(SETTLE_BLOCKS)]
        self.node_means = {node: [window_mean(waves.time_ps, values, *window) for window in windows]
                           for node, values in waves.bias.items()}
        self.node_parts = {node: node_remainder_v(means) for node, means in self.node_means.items()}
        self.bias_part = None

    def apply(self, sensitivity):
        """Bias part in LSB from {node: ps per V}; None while a node has not settled or is not saved."""
        parts = [self.node_parts.get(node) for node in BIAS_NODES]
        if sensitivity is None or None in parts:
            self.bias_part = None
            return
        self.bias_part = sum(abs(sensitivity[node]) * part for node, part in zip(BIAS_NODES, parts)) / NOMINAL_LSB_PS

    @property
    def bound(self):
        if self.phase_part is None or self.bias_part is None:
            return None
        return self.phase_part + self.bias_part

    def why_not_settled(self):
        if self.phase_part is None:
            return "its phase has not settled"
        unsettled = [node for node in BIAS_NODES if self.node_parts.get(node) is None]
        if unsettled:
            return f"{unsettled[0]} has not settled"
        if self.bias_part is None:
            return "no sensitivities to bound its bias drift"
        if self.bound >= SETTLE_LIMIT_LSB:
            return f"{self.bound:.4f} LSB may be left"
        return None


class Reading:
    """Figures of one code, from the last blocks of its run."""

    def __init__(self, code, tracks, rise, fall, duty, power_mw):
        self.code = code
        self.tracks = tracks
        self.main = tracks["edge"] if "edge" in tracks else tracks["load"]
        self.phase = self.main.phase
        self.rise = rise
        self.fall = fall
        self.duty = duty
        self.power_mw = power_mw

    @property
    def bound(self):
        bounds = [track.bound for track in self.tracks.values()]
        return None if None in bounds else max(bounds)

    @property
    def settled(self):
        return self.bound is not None and self.bound < SETTLE_LIMIT_LSB

    def why_not_settled(self):
        for kind, track in self.tracks.items():
            why = track.why_not_settled()
            if why:
                return why if len(self.tracks) == 1 else f"{kind} phase: {why}"
        return None


def period_edges(code, waves, vdd, kind, count):
    """The last count + 1 reading edges, checked to fall once a period up to the end of the run."""
    output, verbs, verb = KINDS[kind]
    edges = output_edges(waves, vdd, kind)
    edges = edges[edges > waves.time_ps[0] + schedule.START_PS + schedule.PERIOD_PS]
    if edges.size < count + 1:
        raise CodeError(f"code {code}: {output} {verbs} {edges.size} times after the first period, fewer than {count + 1}")
    edges = edges[-count - 1:]
    spacing = numpy.diff(edges)
    if numpy.any(numpy.abs(spacing - schedule.PERIOD_PS) > PERIOD_SLACK * schedule.PERIOD_PS):
        raise CodeError(f"code {code}: {output} does not {verb} once a period at the end of its run "
                        f"(spacing {spacing.min():.0f} to {spacing.max():.0f} ps)")
    if waves.time_ps[-1] - edges[-1] > (1 + PERIOD_SLACK) * schedule.PERIOD_PS:
        raise CodeError(f"code {code}: {output} stops toggling {waves.time_ps[-1] - edges[-1]:.0f} ps before the end")
    return edges


def read_code(code, waves, vdd, kinds, blocks=schedule.BLOCK_PERIODS):
    count = SETTLE_BLOCKS * blocks
    tracks = {kind: Track(kind, period_edges(code, waves, vdd, kind, count), waves, blocks) for kind in kinds}
    main = tracks["edge"] if "edge" in tracks else tracks["load"]
    power = mean_power_mw(waves, vdd, [(main.edges[0], main.edges[-1])])
    if "edge" not in tracks:
        return Reading(code, tracks, math.nan, math.nan, math.nan, power)

    falls = main.edges
    last = (falls[-blocks] - schedule.PERIOD_PS / 2, falls[-1] + schedule.PERIOD_PS / 2)
    rise = max(transition_ps(waves, vdd, *last, True), default=math.nan)
    fall = max(transition_ps(waves, vdd, *last, False), default=math.nan)
    duty = duty_pct(waves, vdd, falls[-blocks] - schedule.PERIOD_PS, falls[-1])
    return Reading(code, tracks, rise, fall, duty, power)


# -----------------------------------------------------------------------------
# Bias sensitivity
# -----------------------------------------------------------------------------

class SensitivityError(Exception):
    """The sensitivity runs are missing, unreadable or do not separate the bias nodes."""


def sensitivity_file(node):
    return f"sens_{node}.dat"


# A sensitivity run holds SENS_PERIODS periods from the start of code 64,
# too few to settle. Against code 64 over the same periods its phase shift
# rises towards S dV as 1 - a q**k after k periods, where a is the share of
# the shift that rides on the load's memory (0 for a shift of the
# converter's own delay, at most 1) and q is the load's ratio a period. The
# final shift is taken as the intercept of a straight line through the
# shifts against LOAD_PERIOD_RATIO**k, the slowest corner's ratio. That is
# exact for a = 0 and for q at that ratio, and overstates the shift for a
# faster load, so S is never understated. Edges of the first SENS_SKIP
# periods are left out.
SENS_SKIP = 2


def sensitivity_edges(waves, vdd, kind):
    """{k: edge time} of one phase's edges, k the periods since the start at the load crossing before it."""
    loads = output_edges(waves, vdd, "load")
    edges = loads if kind == "load" else output_edges(waves, vdd, kind)
    found = {}
    for edge in edges[edges < waves.time_ps[-1] - schedule.PERIOD_PS / 8]:
        before = loads[loads <= edge]
        if before.size:
            periods = int(round((before[-1] - waves.time_ps[0] - schedule.START_PS) / schedule.PERIOD_PS))
            if periods >= SENS_SKIP:
                found[periods] = edge
    return found


def sensitivity_move(base, run, vdd, kind):
    """(phase move in ps scaled to its final value, {node: shift in V}) of one run against code 64."""
    base_edges, run_edges = sensitivity_edges(base, vdd, kind), sensitivity_edges(run, vdd, kind)
    shared = sorted(set(base_edges) & set(run_edges))
    if len(shared) < 3:
        raise CodeError(f"the {kind} phase shows {len(shared)} edges in common with code {SENSITIVITY_CODE}, fewer than 3")
    base_phases = reference_phase(base, [base_edges[k] for k in shared])
    run_phases = reference_phase(run, [run_edges[k] for k in shared])
    moves = [wrap_near(later, earlier) - earlier for earlier, later in zip(base_phases, run_phases)]
    memory = [LOAD_PERIOD_RATIO ** k for k in shared]
    slope, final = numpy.polyfit(memory, moves, 1)
    window = (run_edges[shared[0]], run_edges[shared[-1]])
    shift = {node: window_mean(run.time_ps, run.bias[node], *window) - window_mean(base.time_ps, base.bias[node], *window)
             for node in BIAS_NODES}
    return float(final), shift


def solve_sensitivity(moves, kind):
    """{node: ps per V} of one phase from {node injected: (move, shifts)}."""
    shifts, phases = [], []
    for row, node in enumerate(BIAS_NODES):
        move, shift = moves[node]
        if abs(shift[node]) < MIN_SHIFT_V:
            raise SensitivityError(f"{sensitivity_file(node)}: {node} moves {shift[node] * 1e3:+.3f} mV, "
                                   f"under the {MIN_SHIFT_V * 1e3:g} mV needed")
        shifts.append([shift[other] for other in BIAS_NODES])
        phases.append(move)
    matrix = numpy.array(shifts)
    condition = numpy.linalg.cond(matrix)
    if not condition < MAX_CONDITION:
        raise SensitivityError(f"the node shifts of the sensitivity runs do not separate the nodes (condition {condition:.3g})")
    return dict(zip(BIAS_NODES, (float(value) for value in numpy.linalg.solve(matrix, numpy.array(phases)))))


def read_sensitivities(folder, readings, vdd, kinds, layout):
    """{kind: {node: ps per V}} for every phase the bench reads."""
    if SENSITIVITY_CODE not in readings:
        raise SensitivityError(f"no reading of code {SENSITIVITY_CODE}, the base of the sensitivity runs")
    if any(track.phase_part is None for track in readings[SENSITIVITY_CODE].tracks.values()):
        raise SensitivityError(f"code {SENSITIVITY_CODE} has not settled, so it is no base for the sensitivities")
    try:
        base = read_waves(Path(folder, schedule.wave_file(SENSITIVITY_CODE)), layout)
    except WaveError as error:
        raise SensitivityError(str(error)) from None
    moves = {kind: {} for kind in kinds}
    for node in BIAS_NODES:
        path = Path(folder, sensitivity_file(node))
        try:
            run = read_waves(path, layout)
            for kind in kinds:
                moves[kind][node] = sensitivity_move(base, run, vdd, kind)
        except WaveError as error:
            raise SensitivityError(str(error)) from None
        except CodeError as error:
            raise SensitivityError(f"{path.name}: {error}") from None
    return {kind: solve_sensitivity(moves[kind], kind) for kind in kinds}


# -----------------------------------------------------------------------------
# Linearity and converter delay
# -----------------------------------------------------------------------------

def unwrapped(readings, kind=None):
    """{code: phase} continuous across codes, in code order."""
    found, previous = {}, None
    for reading in sorted(readings, key=lambda item: item.code):
        value = reading.phase if kind is None else reading.tracks[kind].phase
        value = value if previous is None else wrap_near(value, previous)
        found[reading.code] = previous = value
    return found


def linearity(phases):
    """(lsb_ps, span_ps, {code: inl}, {carry: dnl}) from {code: unwrapped phase}."""
    if 0 not in phases or 127 not in phases:
        raise CodeError("codes 0 and 127 are both needed for the end-point line")
    span = phases[127] - phases[0]
    lsb = span / 127
    inl = {code: (phase - phases[0]) / lsb - code for code, phase in phases.items()}
    dnl = {carry: (phases[carry] - phases[carry - 1]) / lsb - 1 for carry in CARRIES
           if carry in phases and carry - 1 in phases}
    return lsb, span, inl, dnl


def converter_delay(readings):
    """{code: edge phase - load phase} in ps, continuous across codes.

    The sampling edge follows its load crossing, so the delay of the first
    code is taken between 0 and one period.
    """
    found, previous = {}, None
    for reading in sorted(readings, key=lambda item: item.code):
        value = reading.tracks["edge"].phase - reading.tracks["load"].phase
        value = value % schedule.PERIOD_PS if previous is None else wrap_near(value, previous)
        found[reading.code] = previous = value
    return found


def code_delay_lsb(delays, edge_phases):
    """Largest departure of the delay from the line through codes 0 and 127, in LSB of the edge phase."""
    if 0 not in delays or 127 not in delays:
        raise CodeError("codes 0 and 127 are both needed for the end-point line")
    lsb = abs(edge_phases[127] - edge_phases[0]) / 127
    slope = (delays[127] - delays[0]) / 127
    return max(abs(delay - delays[0] - slope * code) for code, delay in delays.items()) / lsb


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def read_bench(folder, codes, vdd, kinds, layout, blocks=schedule.BLOCK_PERIODS):
    """({code: Reading}, {code: reason}) of every code of a bench run."""
    readings, failures = {}, {}
    for code in codes:
        try:
            waves = read_waves(Path(folder, schedule.wave_file(code)), layout)
            readings[code] = read_code(code, waves, vdd, kinds, blocks)
        except (WaveError, CodeError) as error:
            failures[code] = str(error)
    return readings, failures


def part_text(value):
    return "not known" if value is None else f"{value:.4f} LSB"


def report_bench(bench, readings, failures, sensitivities, out):
    """Print the figures of a phase bench as 'name = number' lines.

    A figure is printed only when every code it rests on has a settled
    reading; otherwise its value, if any, goes out as a plain line.
    """
    def figure(name, value, needs, digits=4):
        missing = [code for code in needs if code not in readings]
        unsettled = [code for code in needs if code in readings and not readings[code].settled]
        if missing or unsettled or math.isnan(value):
            if missing:
                why = f"no reading of code {missing[0]}"
            elif unsettled:
                why = f"code {unsettled[0]} has not settled ({readings[unsettled[0]].why_not_settled()})"
            else:
                why = "no value"
            print(f"{name} not given: {why}" + (f" (reads {value:.{digits}f})" if not math.isnan(value) else ""), file=out)
        else:
            print(f"{name} = {value:.{digits}f}", file=out)

    codes = sorted([*readings, *failures])
    delays = {}
    if "load" in bench_kinds(bench) and "edge" in bench_kinds(bench) and readings:
        delays = converter_delay(readings.values())

    # per code
    for code in codes:
        if code in failures:
            print(failures[code] if failures[code].startswith(f"code {code}:") else f"code {code}: {failures[code]}", file=out)
            continue
        for kind, track in readings[code].tracks.items():
            label = "phase" if track is readings[code].main else f"{kind} phase"
            means = " ".join(f"{value:.3f}" for value in track.block_means)
            phase_part = "not settled" if track.phase_part is None else part_text(track.phase_part)
            print(f"code {code}: {label} {track.phase:.3f} ps, block means {means} ps, "
                  f"phase part {phase_part}, bias part {part_text(track.bias_part)}", file=out)
        if code in delays:
            print(f"code {code}: converter delay {delays[code]:.3f} ps", file=out)

    # sensitivities
    for kind, sensitivity in (sensitivities or {}).items():
        values = ", ".join(f"{node} {sensitivity[node] * 1e-3:+.4f}" for node in BIAS_NODES)
        print(f"sensitivity of the {kind} phase: {values} ps/mV", file=out)

    # settle
    bounds = [reading.bound for reading in readings.values()]
    if failures or not bounds or None in bounds:
        print("settle_lsb not given: some code has no reading or no settle bound", file=out)
    else:
        print(f"settle_lsb = {max(bounds):.4f}", file=out)

    # linearity
    phases = unwrapped(readings.values())
    try:
        lsb, span, inl, dnl = linearity(phases)
    except CodeError:
        lsb = span = math.nan
        inl, dnl = {}, {}
    figure("lsb_ps", lsb, (0, 127), 5)
    figure("span_ps", span, (0, 127))
    for code in sorted(inl):
        print(f"inl of code {code}: {inl[code]:+.3f} LSB", file=out)
    worst = max(inl, key=lambda code: abs(inl[code]), default=None)
    figure("inl_lsb", abs(inl[worst]) if worst is not None else math.nan, codes)
    carries = {"carry": CARRIES, "mismatch": (64,)}.get(bench, ())
    for carry in carries:
        figure(f"dnl_{carry}", dnl.get(carry, math.nan), (0, 127, carry - 1, carry))

    # converter delay
    if delays:
        try:
            value = code_delay_lsb(delays, phases)
        except CodeError:
            value = math.nan
        figure("d2s_code_delay_lsb", value, codes)

    # edges and supply
    for name in () if bench == "core" else ("rise_ps", "fall_ps", "duty_pct"):
        for code in codes:
            value = getattr(readings[code], name.split("_")[0]) if code in readings else math.nan
            figure(name, value, (code,))
    power = max((reading.power_mw for reading in readings.values()), default=math.nan)
    figure("supply_mw", power, codes, 5)


# -----------------------------------------------------------------------------
# Simulation rate and accuracy
# -----------------------------------------------------------------------------

def simulated_ns(path):
    """Length of one written run, from its first and last rows."""
    rows = [line.split() for line in Path(path).read_text(errors="replace").split("\n")[1:] if line.strip()]
    try:
        return (float(rows[-1][0]) - float(rows[0][0])) * 1e9
    except (IndexError, ValueError):
        raise WaveError(f"{path}: no time in its first or last row") from None


def cpu_rate(folder, codes):
    """CPU seconds per simulated ns, from ngspice's rusage lines in run.log and every run written.

    The code runs, the sensitivity runs and any first pass written as
    first_CODE.dat are counted. A first pass that is not written adds CPU
    time with no simulated time, so the rate then reads high.
    """
    log = Path(folder, "run.log")
    if not log.is_file():
        return None
    seconds = [float(value) for value in re.findall(r"Transient analysis time = (\S+)", log.read_text(errors="replace"))]
    names = [schedule.wave_file(code) for code in codes] + [f"first_{code}.dat" for code in codes]
    names += [sensitivity_file(node) for node in BIAS_NODES]
    simulated = sum(simulated_ns(Path(folder, name)) for name in names if Path(folder, name).is_file())
    return sum(seconds) / simulated if seconds and simulated else None


def period_phases(waves, vdd, kind):
    """Phase of every reading edge after the first period, in time order."""
    edges = output_edges(waves, vdd, kind)
    edges = edges[edges > waves.time_ps[0] + schedule.START_PS + schedule.PERIOD_PS]
    phases = reference_phase(waves, edges)
    return numpy.array([wrap_near(value, phases[0]) for value in phases]) if phases.size else phases


def compare(reference, candidate, codes, vdd, kind, layout, blocks=schedule.BLOCK_PERIODS):
    """{code: (reading, worst period)} phase differences in LSB over the periods both runs hold.

    The reading is the mean of the last block of those periods, as a run's
    own reading is; the worst period is the largest single difference.
    """
    found = {}
    for code in codes:
        first = period_phases(read_waves(Path(reference, schedule.wave_file(code)), layout), vdd, kind)
        second = period_phases(read_waves(Path(candidate, schedule.wave_file(code)), layout), vdd, kind)
        count = min(first.size, second.size)
        if count < blocks:
            raise CodeError(f"code {code}: fewer than {blocks} reading edges to compare")
        difference = second[:count] - first[:count]
        difference -= schedule.PERIOD_PS * numpy.round(difference / schedule.PERIOD_PS)
        found[code] = (abs(float(numpy.mean(difference[count - blocks:]))) / NOMINAL_LSB_PS,
                       float(numpy.max(numpy.abs(difference))) / NOMINAL_LSB_PS)
    return found


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def ramp_figures(waves, vdd, ramp_ps=schedule.STARTUP_RAMP_NS * 1e3):
    """Still-state figures of the supply ramp with the clocks held, to the end of the file."""
    time, stop = waves.time_ps, waves.time_ps[-1]
    if stop - ramp_ps < STILL_NS * 1e3:
        raise WaveError(f"{RAMP_FILE}: ends {(stop - ramp_ps) / 1e3:.1f} ns after the ramp, "
                        f"shorter than the {STILL_NS:g} ns still window")
    if abs(waves.vdd[-1] - vdd) > SUPPLY_END_MATCH * vdd:
        raise WaveError(f"{RAMP_FILE}: the supply ends at {waves.vdd[-1]:.4f} V, not at the {vdd:g} V of this corner")

    still = time >= ramp_ps
    level = waves.ckout[still] - waves.vdd[still] / 2
    toggles = sum(crossings(time[still], level, 0.0, rising).size for rising in (True, False))
    last = time >= stop - STILL_NS * 1e3
    ckout = time_average(time[last], waves.ckout[last])

    # excursion against the rest rail
    ramp = time <= ramp_ps
    rail = waves.vdd[ramp] if ckout > vdd / 2 else 0.0
    excursion = float(numpy.max(numpy.abs(waves.ckout[ramp] - rail)))
    return {"still_ua": -time_average(time[last], waves.supply[last]) * 1e6, "still_ckout_v": ckout,
            "still_toggles": toggles, "ramp_excursion_v": excursion}


def still_state(waves, start_ps, stop_ps):
    """(ckout in V, supply in uA) averaged over the interval."""
    inside = (waves.time_ps >= start_ps) & (waves.time_ps < stop_ps)
    if numpy.count_nonzero(inside) < 2:
        raise WaveError(f"{WAVE_FILE}: no samples of the still state before the clocks start")
    time = waves.time_ps[inside]
    return time_average(time, waves.ckout[inside]), -time_average(time, waves.supply[inside]) * 1e6


def check_continuation(ramp, clocked_ckout, clocked_ua, vdd):
    """Raise unless the clocked run starts from the state in which the ramp ends."""
    same_rail = (ramp["still_ckout_v"] > vdd / 2) == (clocked_ckout > vdd / 2)
    if not same_rail or abs(clocked_ckout - ramp["still_ckout_v"]) > RAIL_MATCH * vdd:
        raise WaveError(f"{WAVE_FILE}: ckout sits at {clocked_ckout:.4f} V before the clocks start, against "
                        f"{ramp['still_ckout_v']:.4f} V at the end of {RAMP_FILE}, so the clocked run does not continue the ramp")
    if abs(clocked_ua - ramp["still_ua"]) > SUPPLY_MATCH * abs(ramp["still_ua"]):
        raise WaveError(f"{WAVE_FILE}: the still supply current is {clocked_ua:.1f} uA, against {ramp['still_ua']:.1f} uA "
                        f"at the end of {RAMP_FILE}, so the clocked run does not continue the ramp")


def settling(waves, vdd, clock_start_ps):
    """(settle_ns, final_phase_ps) after the clocks start; settle_ns is nan if the last periods are outside the limits."""
    stop = waves.time_ps[-1]
    references = crossings(waves.time_ps, waves.reference, 0.0, True)
    references = references[references >= clock_start_ps]
    if not references.size:
        raise WaveError(f"{WAVE_FILE}: the reference clock never rises after the clocks start")
    falls = edge_times(waves, vdd, references[0], stop, False)
    rises = edge_times(waves, vdd, clock_start_ps, stop, True)
    periods = []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size and fall - earlier[-1] < schedule.PERIOD_PS:
            periods.append((fall, 100.0 * (fall - earlier[-1]) / schedule.PERIOD_PS))
    if len(periods) < FINAL_PERIODS:
        return math.nan, math.nan

    phases = reference_phase(waves, [fall for fall, _ in periods])
    final = mean_phase(phases[-FINAL_PERIODS:])
    good = [abs(wrap_near(phase, final) - final) <= STARTUP_PHASE_LSB * NOMINAL_LSB_PS and DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]
            for phase, (_, duty) in zip(phases, periods)]
    settled = len(good)
    while settled > 0 and good[settled - 1]:
        settled -= 1
    if settled == len(good) or len(good) - settled < FINAL_PERIODS:
        return math.nan, final
    return (periods[settled][0] - clock_start_ps) / 1e3, final


def startup(folder, vdd):
    ramp = ramp_figures(read_waves(Path(folder, RAMP_FILE), RAMP), vdd)
    waves = read_waves(Path(folder, WAVE_FILE), CLOCKED)
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    ckout, current = still_state(waves, clock - STILL_NS * 1e3, clock)
    check_continuation(ramp, ckout, current, vdd)
    settle_ns, final = settling(waves, vdd, clock)
    return {**ramp, "settle_ns": settle_ns, "final_phase_ps": final, "clocked_ckout_v": ckout, "clocked_ua": current}


def report_startup(figures, out):
    print(f"still state before the clocks start: ckout {figures['clocked_ckout_v']:.4f} V, "
          f"supply {figures['clocked_ua']:.1f} uA", file=out)
    if math.isnan(figures["final_phase_ps"]):
        print("final phase not found: fewer than four full periods after the clocks start", file=out)
    else:
        print(f"final phase: {figures['final_phase_ps']:.3f} ps", file=out)
    if math.isnan(figures["settle_ns"]):
        print("settle_ns not given: the output did not settle within the run", file=out)
    else:
        print(f"settle_ns = {figures['settle_ns']:.5g}", file=out)
    for name in ("still_ua", "still_ckout_v", "still_toggles", "ramp_excursion_v"):
        print(f"{name} = {figures[name]:.5g}", file=out)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def supply_volts(text):
    try:
        volts = float(text)
    except (TypeError, ValueError):
        raise WaveError(f"the supply voltage is not a number: {text!r}") from None
    if not 0.5 < volts < 2.0:
        raise WaveError(f"a supply of {volts} V is not one of this circuit's")
    return volts


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description="phase figures of a bench run")
    parser.add_argument("bench", choices=[*schedule.CODES, "startup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder with the waveform files")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V")
    parser.add_argument("--reference", help="run folder of a reference run: print the differences, not the figures")
    args = parser.parse_args(argv)
    try:
        vdd = supply_volts(args.vdd)
        if args.bench == "startup":
            report_startup(startup(args.dir, vdd), out)
            return 0

        codes = schedule.codes(args.bench)
        kinds = bench_kinds(args.bench)
        layout = CORE if args.bench == "core" else CHAIN
        if args.reference:
            differences = compare(args.reference, args.dir, codes, vdd, kinds[0], layout)
            for code, (reading, period) in differences.items():
                print(f"code {code}: reading {reading:.4f} LSB, worst period {period:.4f} LSB from the reference", file=out)
            worst = max(differences, key=lambda code: differences[code][0])
            period = max(value for _, value in differences.values())
            rate = cpu_rate(args.dir, codes)
            print(f"worst difference {differences[worst][0]:.4f} LSB at code {worst} (single periods {period:.4f} LSB), "
                  f"rate {rate if rate is None else round(rate, 3)} CPU s per simulated ns", file=out)
            return 0

        readings, failures = read_bench(args.dir, codes, vdd, kinds, layout)
        sensitivities, trouble = None, None
        try:
            sensitivities = read_sensitivities(args.dir, readings, vdd, kinds, layout)
        except SensitivityError as error:
            trouble = str(error)
            print(f"sensitivities not given: {trouble}", file=out)
        for reading in readings.values():
            for kind, track in reading.tracks.items():
                track.apply(sensitivities[kind] if sensitivities else None)
        report_bench(args.bench, readings, failures, sensitivities, out)

        try:
            rate = cpu_rate(args.dir, codes)
        except WaveError as error:
            print(f"rate not given: {error}", file=out)
        else:
            if rate is not None:
                print(f"rate: {rate:.3f} CPU s per simulated ns", file=out)
        return 1 if failures or trouble else 0
    except (WaveError, CodeError) as error:
        print(f"phase.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
