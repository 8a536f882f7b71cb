#!/usr/bin/env python3
# =============================================================================
# phase.py  phase, linearity and edges from the bench waveforms
# =============================================================================
"""Phase of each code from the waveforms that a phase deck writes.

The phase of a code is the falling edge of ckout at vdd/2 against the last
rising zero crossing of cki_p - cki_n at the bench source, as the mean over
the measured periods of its window. Phases are unwrapped across codes.
DNL and INL are in LSB of the same run, against the line through codes 0
and 127.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402

WAVE_FILE = "wave.dat"
COLUMNS = ("time", "v(ckout)", "v(cki_src_p)", "v(cki_src_n)", "i(vdd)")
NOMINAL_LSB_PS = 200.0 / 128
CARRIES = (1, 2, 4, 8, 16, 32, 64)
STARTUP_PHASE_LSB = 0.5
STILL_NS = 30.0                     # still state read before the clocks start
DUTY_RANGE = (47.0, 53.0)


class WaveError(Exception):
    """The waveform file is missing or cannot be read as the bench wrote it."""


class Waves:
    """Time in ps, voltages in V, supply current in A (ngspice's sign)."""

    def __init__(self, time_ps, ckout, reference, supply):
        self.time_ps = time_ps
        self.ckout = ckout
        self.reference = reference
        self.supply = supply


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file (did the deck run its wrdata?)")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != list(COLUMNS):
        raise WaveError(f"{path}: header is {' '.join(header) or 'empty'}, expected {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers, read {len(words)}")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: only {len(rows)} rows of data")
    data = numpy.array(rows)
    time_ps = data[:, 0] * 1e12
    if numpy.any(numpy.diff(time_ps) <= 0):
        raise WaveError(f"{path}: time does not increase from row to row")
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
# Linearity
# -----------------------------------------------------------------------------

class Readings:
    """Phase of each window, the linearity they give, and the edge figures."""

    def __init__(self, codes, phases, rise, fall, duty, power):
        self.codes = codes
        self.phases = phases
        self.rise = rise
        self.fall = fall
        self.duty = duty
        self.power = power

    def unwrapped(self):
        """{code: phase} of each code's first reading, continuous across codes."""
        first = {}
        for code, phase in zip(self.codes, self.phases):
            first.setdefault(code, phase)
        found, previous = {}, None
        for code in sorted(first):
            phase = first[code] if previous is None else wrap_near(first[code], previous)
            found[code] = previous = phase
        return found

    def repeats(self):
        """Phase differences of the codes read twice, in ps."""
        seen, found = {}, []
        for code, phase in zip(self.codes, self.phases):
            if code in seen:
                found.append(wrap_near(phase, seen[code]) - seen[code])
            else:
                seen[code] = phase
        return found


def linearity(phases):
    """(lsb_ps, span_ps, {code: inl}, {carry: dnl}) from {code: unwrapped phase}."""
    if 0 not in phases or 127 not in phases:
        raise WaveError("codes 0 and 127 are both needed for the end-point line")
    span = phases[127] - phases[0]
    lsb = span / 127
    inl = {code: (phase - phases[0]) / lsb - code for code, phase in phases.items()}
    dnl = {carry: (phases[carry] - phases[carry - 1]) / lsb - 1 for carry in CARRIES
           if carry in phases and carry - 1 in phases}
    return lsb, span, inl, dnl


def read_windows(waves, windows, vdd):
    codes, phases, rise, fall, duty = [], [], [], [], []
    for window in windows:
        start, stop = window.measured_from_ps, window.end_ps
        edges = edge_times(waves, vdd, start, stop, False)
        codes.append(window.code)
        phases.append(mean_phase(reference_phase(waves, edges)) if edges.size else math.nan)
        rise.append(max(transition_ps(waves, vdd, start, stop, True), default=math.nan))
        fall.append(max(transition_ps(waves, vdd, start, stop, False), default=math.nan))
        duty.append(duty_pct(waves, vdd, start, stop))
    power = mean_power_mw(waves, vdd, [(window.measured_from_ps, window.end_ps) for window in windows])
    return Readings(codes, phases, rise, fall, duty, power)


def report_windows(bench, readings, out):
    """Print the figures of a phase bench as 'name = number' lines."""
    for code, phase in zip(readings.codes, readings.phases):
        print(f"phase of code {code}: {phase:.3f} ps", file=out)
    if any(map(math.isnan, readings.phases)):
        print("some window has no falling ckout edge, so the phase figures are not defined", file=out)
        lsb = span = math.nan
        inl, dnl, repeats = {}, dict.fromkeys(CARRIES, math.nan), [math.nan]
    else:
        lsb, span, inl, dnl = linearity(readings.unwrapped())
        repeats = readings.repeats()
    print(f"lsb_ps = {lsb:.5f}", file=out)
    print(f"span_ps = {span:.4f}", file=out)
    for code in sorted(inl):
        print(f"inl of code {code}: {inl[code]:+.3f} LSB", file=out)
    print(f"inl_lsb = {max(map(abs, inl.values()), default=math.nan):.4f}", file=out)
    if bench in ("carry", "mismatch"):
        for carry in (CARRIES if bench == "carry" else (64,)):
            print(f"dnl_{carry} = {dnl.get(carry, math.nan):.4f}", file=out)
    for difference in repeats:
        print(f"repeat_lsb = {abs(difference / lsb):.4f}", file=out)
    for name, values in (("rise_ps", readings.rise), ("fall_ps", readings.fall), ("duty_pct", readings.duty)):
        for value in values:
            print(f"{name} = {value:.4f}", file=out)
    print(f"supply_mw = {readings.power:.5f}", file=out)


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
    if len(periods) < schedule.MEASURED_PERIODS:
        found.update(settle_ns=math.nan, final_phase_ps=math.nan)
        return found
    phases = reference_phase(waves, [fall for fall, _ in periods])
    final = mean_phase(phases[-schedule.MEASURED_PERIODS:])
    good = [abs(wrap_near(phase, final) - final) <= STARTUP_PHASE_LSB * NOMINAL_LSB_PS and DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]
            for phase, (_, duty) in zip(phases, periods)]
    settled = len(good)
    while settled > 0 and good[settled - 1]:
        settled -= 1
    if settled == len(good) or len(good) - settled < schedule.MEASURED_PERIODS:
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
    parser.add_argument("bench", choices=[*schedule.SEQUENCES, "startup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder with wave.dat")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V")
    args = parser.parse_args(argv)
    try:
        vdd = supply_volts(args.vdd)
        waves = read_waves(Path(args.dir, WAVE_FILE))
        if args.bench == "startup":
            clock = schedule.STARTUP_CLOCK_NS * 1e3
            report_startup(startup(waves, vdd, clock, clock - STILL_NS * 1e3), out)
        else:
            windows = schedule.windows(args.bench)
            if waves.time_ps[-1] < windows[-1].end_ps * 0.999:
                raise WaveError(f"the run ends at {waves.time_ps[-1]:.0f} ps, before the last window ({windows[-1].end_ps:.0f} ps)")
            report_windows(args.bench, read_windows(waves, windows, vdd), out)
    except WaveError as error:
        print(f"phase.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
