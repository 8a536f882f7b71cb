#!/usr/bin/env python3
# =============================================================================
# phase.py  phase, linearity, settling and edges from the bench waveforms
# =============================================================================
"""Figures of the phase decks, from the waveform files that they write.

Each code of a phase deck runs from its own operating point and writes
wave_CODE.dat. The phase of a code is the falling edge of ckout at vdd/2
against the last rising zero crossing of cki_p - cki_n at the bench source;
the core bench reads the rising zero crossing of out_p - out_n instead.
The last four blocks of BLOCK_PERIODS periods give the settle check and
the reading, which is the mean of the last block. Phases are unwrapped
across codes, and DNL and INL are in LSB of the same run, against the line
through codes 0 and 127.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402

WAVE_FILE = "wave.dat"
COLUMNS = ("time", "v(ckout)", "v(cki_src_p)", "v(cki_src_n)", "i(vdd)")
CORE_COLUMNS = ("time", "v(out_p)", "v(out_n)", "v(cki_src_p)", "v(cki_src_n)", "i(vdd)")
NOMINAL_LSB_PS = schedule.LSB_PS
CARRIES = (1, 2, 4, 8, 16, 32, 64)
STARTUP_PHASE_LSB = 0.5
STILL_NS = 30.0                     # still state read before the clocks start
DUTY_RANGE = (47.0, 53.0)
SETTLE_LIMIT_LSB = 0.1
# Block-mean steps below this are under half of the reading's measured
# accuracy (0.023 LSB against the reference run), so their ratio is noise.
# Such steps are bounded as if the slowest mode of the chain were decaying,
# the bias filter's 22 ns, which gives 0.86 a block of four periods.
SETTLE_FLOOR_LSB = 0.01
SETTLE_SLOWEST_RATIO = 0.9
SETTLE_BLOCKS = 4
PERIOD_SLACK = 0.1                  # edge spacing allowed off one period
FINAL_PERIODS = 4                   # start-up: final phase from the last periods


class WaveError(Exception):
    """The waveform file is missing or cannot be read as the bench wrote it."""


class Waves:
    """Time in ps, voltages in V, supply current in A (ngspice's sign).

    ckout holds the output that a bench reads: ckout itself, or out_p - out_n
    for the core bench.
    """

    def __init__(self, time_ps, ckout, reference, supply):
        self.time_ps = time_ps
        self.ckout = ckout
        self.reference = reference
        self.supply = supply


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_waves(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file (did the deck run its wrdata?)")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != list(columns):
        raise WaveError(f"{path}: header is {' '.join(header) or 'empty'}, expected {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: expected {len(columns)} finite numbers, read {len(words)}")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: only {len(rows)} rows of data")
    data = numpy.array(rows)
    time_ps = data[:, 0] * 1e12
    if numpy.any(numpy.diff(time_ps) <= 0):
        raise WaveError(f"{path}: time does not increase from row to row")
    if tuple(columns) == CORE_COLUMNS:
        return Waves(time_ps, data[:, 1] - data[:, 2], data[:, 3] - data[:, 4], data[:, 5])
    return Waves(time_ps, data[:, 1], data[:, 2] - data[:, 3], data[:, 4])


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


def output_edges(waves, vdd, core=False):
    """Reading edges of the output: rising zero crossings of out_p - out_n, or falling ckout at vdd/2."""
    if core:
        return crossings(waves.time_ps, waves.ckout, 0.0, True)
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

def remainder_lsb(means):
    """Error left in the last of four successive block means, in LSB, or None if it has not settled.

    For a geometric decay with block ratio q = D3/D2 the rest of the series
    after the last block is D3 q/(1 - q). The block before the last three
    must show the same kind of decay, and the larger of the two ratios is
    used, because two modes of opposite sign can stall the means for one
    block and fake a fast decay. A step under SETTLE_FLOOR_LSB has no
    readable ratio, so it is bounded with SETTLE_SLOWEST_RATIO, and a last
    step under the floor after a larger one also keeps the decay that the
    larger one showed. A step under the floor followed by a larger one, a
    ratio of 1 or more (no decay) and a negative ratio (an oscillation) all
    give None, so none of them passes.
    """
    values = [value / NOMINAL_LSB_PS for value in means]
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    if len(steps) != SETTLE_BLOCKS - 1:
        raise ValueError(f"the settle check takes {SETTLE_BLOCKS} block means, not {len(means)}")
    slowest = SETTLE_SLOWEST_RATIO / (1 - SETTLE_SLOWEST_RATIO)
    first, second, last = steps
    if abs(second) < SETTLE_FLOOR_LSB and abs(last) < SETTLE_FLOOR_LSB:
        return slowest * max(abs(second), abs(last))
    if abs(last) < SETTLE_FLOOR_LSB:
        if abs(first) < SETTLE_FLOOR_LSB:
            return None
        ratio = second / first
        if not 0 <= ratio < 1:
            return None
        return max(slowest * abs(last), abs(second) * ratio * ratio / (1 - ratio))
    ratios = []
    for earlier, later in zip(steps, steps[1:]):
        if abs(earlier) < SETTLE_FLOOR_LSB:
            return None
        ratios.append(later / earlier)
    if min(ratios) < 0 or max(ratios) >= 1:
        return None
    ratio = max(ratios)
    return abs(last) * ratio / (1 - ratio)


# -----------------------------------------------------------------------------
# One code
# -----------------------------------------------------------------------------

class CodeError(Exception):
    """A code's run gives no reading: its output does not toggle once a period."""


class Reading:
    """Figures of one code, from the last blocks of its run."""

    def __init__(self, code, phases, rise, fall, duty, power_mw):
        self.code = code
        self.phases = phases
        self.block_means = [mean_phase(block) for block in numpy.split(numpy.asarray(phases), SETTLE_BLOCKS)]
        self.phase = self.block_means[-1]
        self.remainder = remainder_lsb(self.block_means)
        self.rise = rise
        self.fall = fall
        self.duty = duty
        self.power_mw = power_mw

    @property
    def settled(self):
        return self.remainder is not None and self.remainder < SETTLE_LIMIT_LSB


def read_code(code, waves, vdd, blocks=schedule.BLOCK_PERIODS, core=False):
    count = SETTLE_BLOCKS * blocks
    output, verb, verbs = ("out_p - out_n", "rise through zero", "rises through zero") if core else ("ckout", "fall", "falls")
    falls = output_edges(waves, vdd, core)
    falls = falls[falls > waves.time_ps[0] + schedule.START_PS + schedule.PERIOD_PS]
    if falls.size < count + 1:
        raise CodeError(f"code {code}: {output} {verbs} {falls.size} times after the first period, fewer than {count + 1}")
    falls = falls[-count - 1:]
    spacing = numpy.diff(falls)
    if numpy.any(numpy.abs(spacing - schedule.PERIOD_PS) > PERIOD_SLACK * schedule.PERIOD_PS):
        raise CodeError(f"code {code}: {output} does not {verb} once a period at the end of its run "
                        f"(spacing {spacing.min():.0f} to {spacing.max():.0f} ps)")
    if waves.time_ps[-1] - falls[-1] > (1 + PERIOD_SLACK) * schedule.PERIOD_PS:
        raise CodeError(f"code {code}: {output} stops toggling {waves.time_ps[-1] - falls[-1]:.0f} ps before the end")
    falls = falls[1:]
    phases = reference_phase(waves, falls)
    power = mean_power_mw(waves, vdd, [(falls[0], falls[-1])])
    if core:
        return Reading(code, [wrap_near(value, phases[0]) for value in phases], math.nan, math.nan, math.nan, power)
    last = (falls[-blocks] - schedule.PERIOD_PS / 2, falls[-1] + schedule.PERIOD_PS / 2)
    rise = max(transition_ps(waves, vdd, *last, True), default=math.nan)
    fall = max(transition_ps(waves, vdd, *last, False), default=math.nan)
    duty = duty_pct(waves, vdd, falls[-blocks] - schedule.PERIOD_PS, falls[-1])
    return Reading(code, [wrap_near(value, phases[0]) for value in phases], rise, fall, duty, power)


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def unwrapped(readings):
    """{code: phase} continuous across codes, in code order."""
    found, previous = {}, None
    for reading in sorted(readings, key=lambda item: item.code):
        phase = reading.phase if previous is None else wrap_near(reading.phase, previous)
        found[reading.code] = previous = phase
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


def read_bench(folder, codes, vdd, blocks=schedule.BLOCK_PERIODS, core=False):
    """({code: Reading}, {code: reason}) of every code of a bench run."""
    columns = CORE_COLUMNS if core else COLUMNS
    readings, failures = {}, {}
    for code in codes:
        try:
            waves = read_waves(Path(folder, schedule.wave_file(code)), columns)
            readings[code] = read_code(code, waves, vdd, blocks, core)
        except (WaveError, CodeError) as error:
            failures[code] = str(error)
    return readings, failures


def report_bench(bench, readings, failures, out):
    """Print the figures of a phase bench as 'name = number' lines.

    A figure is printed only when every code it rests on has a settled
    reading; otherwise its value, if any, goes out as a plain line.
    """
    def figure(name, value, needs, digits=4):
        missing = [code for code in needs if code not in readings]
        unsettled = [code for code in needs if code in readings and not readings[code].settled]
        if missing or unsettled or math.isnan(value):
            why = f"no reading of code {missing[0]}" if missing else f"code {unsettled[0]} has not settled" if unsettled else "no value"
            print(f"{name} not given: {why}" + (f" (reads {value:.{digits}f})" if not math.isnan(value) else ""), file=out)
        else:
            print(f"{name} = {value:.{digits}f}", file=out)

    codes = sorted([*readings, *failures])
    for code in codes:
        if code in failures:
            print(failures[code] if failures[code].startswith(f"code {code}:") else f"code {code}: {failures[code]}", file=out)
            continue
        reading = readings[code]
        means = " ".join(f"{value:.3f}" for value in reading.block_means)
        settle = "not settled" if reading.remainder is None else f"{reading.remainder:.4f} LSB left"
        print(f"code {code}: phase {reading.phase:.3f} ps, block means {means} ps, {settle}", file=out)

    remainders = [reading.remainder for reading in readings.values()]
    if failures or None in remainders or not remainders:
        print("settle_lsb not given: some code has no reading or has not settled", file=out)
    else:
        print(f"settle_lsb = {max(remainders):.4f}", file=out)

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
    for name in () if bench == "core" else ("rise_ps", "fall_ps", "duty_pct"):
        for code in codes:
            value = getattr(readings[code], name.split("_")[0]) if code in readings else math.nan
            figure(name, value, (code,))
    power = max((reading.power_mw for reading in readings.values()), default=math.nan)
    figure("supply_mw", power, codes, 5)


# -----------------------------------------------------------------------------
# Simulation rate and accuracy
# -----------------------------------------------------------------------------

def cpu_rate(folder, codes, columns=COLUMNS):
    """CPU seconds per simulated ns over the code runs, from ngspice's rusage lines in run.log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        return None
    seconds = [float(value) for value in re.findall(r"Transient analysis time = (\S+)", log.read_text(errors="replace"))]
    simulated = 0.0
    for code in codes:
        path = Path(folder, schedule.wave_file(code))
        if path.is_file():
            simulated += read_waves(path, columns).time_ps[-1] / 1e3
    return sum(seconds) / simulated if seconds and simulated else None


def period_phases(waves, vdd, core=False):
    """Phase of every reading edge after the first period, in time order."""
    falls = output_edges(waves, vdd, core)
    falls = falls[falls > waves.time_ps[0] + schedule.START_PS + schedule.PERIOD_PS]
    phases = reference_phase(waves, falls)
    return numpy.array([wrap_near(value, phases[0]) for value in phases]) if phases.size else phases


def compare(reference, candidate, codes, vdd, blocks=schedule.BLOCK_PERIODS, core=False):
    """{code: (reading, worst period)} phase differences in LSB over the periods both runs hold.

    The reading is the mean of the last block of those periods, as a run's
    own reading is; the worst period is the largest single difference.
    """
    columns = CORE_COLUMNS if core else COLUMNS
    found = {}
    for code in codes:
        first = period_phases(read_waves(Path(reference, schedule.wave_file(code)), columns), vdd, core)
        second = period_phases(read_waves(Path(candidate, schedule.wave_file(code)), columns), vdd, core)
        count = min(first.size, second.size)
        if count < blocks:
            raise CodeError(f"code {code}: fewer than {blocks} falling edges to compare")
        difference = second[:count] - first[:count]
        difference -= schedule.PERIOD_PS * numpy.round(difference / schedule.PERIOD_PS)
        found[code] = (abs(float(numpy.mean(difference[count - blocks:]))) / NOMINAL_LSB_PS,
                       float(numpy.max(numpy.abs(difference))) / NOMINAL_LSB_PS)
    return found


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def startup(waves, vdd, clock_start_ps, still_from_ps):
    """Still-state figures, and the settling time after the clocks start.

    Returns a dict: still_ua, still_ckout_v, still_toggles, settle_ns (nan
    if the last periods themselves are outside the limits), final_phase_ps.
    """
    still = (waves.time_ps >= still_from_ps) & (waves.time_ps < clock_start_ps)
    if numpy.count_nonzero(still) < 2:
        raise WaveError("no samples of the still state before the clocks start")
    time = waves.time_ps[still]
    span = time[-1] - time[0]

    def average(values):
        return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(time)) / span)

    toggles = crossings(time, waves.ckout[still], vdd / 2, True).size + crossings(time, waves.ckout[still], vdd / 2, False).size
    found = {"still_ua": -average(waves.supply[still]) * 1e6, "still_ckout_v": average(waves.ckout[still]),
             "still_toggles": toggles}
    stop = waves.time_ps[-1]
    references = crossings(waves.time_ps, waves.reference, 0.0, True)
    references = references[references >= clock_start_ps]
    if not references.size:
        raise WaveError("the reference clock never rises after the clocks start")
    falls = edge_times(waves, vdd, references[0], stop, False)
    rises = edge_times(waves, vdd, clock_start_ps, stop, True)
    periods = []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size and fall - earlier[-1] < schedule.PERIOD_PS:
            periods.append((fall, 100.0 * (fall - earlier[-1]) / schedule.PERIOD_PS))
    if len(periods) < FINAL_PERIODS:
        found.update(settle_ns=math.nan, final_phase_ps=math.nan)
        return found
    phases = reference_phase(waves, [fall for fall, _ in periods])
    final = mean_phase(phases[-FINAL_PERIODS:])
    good = [abs(wrap_near(phase, final) - final) <= STARTUP_PHASE_LSB * NOMINAL_LSB_PS and DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]
            for phase, (_, duty) in zip(phases, periods)]
    settled = len(good)
    while settled > 0 and good[settled - 1]:
        settled -= 1
    if settled == len(good) or len(good) - settled < FINAL_PERIODS:
        found.update(settle_ns=math.nan, final_phase_ps=final)
        return found
    found.update(settle_ns=(periods[settled][0] - clock_start_ps) / 1e3, final_phase_ps=final)
    return found


def report_startup(figures, out):
    if math.isnan(figures["settle_ns"]):
        print("the output did not settle within the run", file=out)
    print(f"final phase: {figures['final_phase_ps']:.3f} ps", file=out)
    for name in ("settle_ns", "still_ua", "still_ckout_v", "still_toggles"):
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
            waves = read_waves(Path(args.dir, WAVE_FILE))
            clock = schedule.STARTUP_CLOCK_NS * 1e3
            report_startup(startup(waves, vdd, clock, clock - STILL_NS * 1e3), out)
            return 0
        codes = schedule.codes(args.bench)
        core = args.bench == "core"
        columns = CORE_COLUMNS if core else COLUMNS
        if args.reference:
            differences = compare(args.reference, args.dir, codes, vdd, core=core)
            for code, (reading, period) in differences.items():
                print(f"code {code}: reading {reading:.4f} LSB, worst period {period:.4f} LSB from the reference", file=out)
            worst = max(differences, key=lambda code: differences[code][0])
            period = max(value for _, value in differences.values())
            rate = cpu_rate(args.dir, codes, columns)
            print(f"worst difference {differences[worst][0]:.4f} LSB at code {worst} (single periods {period:.4f} LSB), "
                  f"rate {rate if rate is None else round(rate, 3)} CPU s per simulated ns", file=out)
            return 0
        readings, failures = read_bench(args.dir, codes, vdd, core=core)
        report_bench(args.bench, readings, failures, out)
        rate = cpu_rate(args.dir, codes, columns)
        if rate is not None:
            print(f"rate: {rate:.3f} CPU s per simulated ns", file=out)
        return 1 if failures else 0
    except (WaveError, CodeError) as error:
        print(f"phase.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
