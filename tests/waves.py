# =============================================================================
# waves.py  synthetic bench waveforms of known phase
# =============================================================================

import numpy

import schedule
from phase import COLUMNS

VDD = 1.2
STEP_PS = 2.0


def reference(time_ps, start_ps=0.0, held=None):
    points = schedule.clock_points(0.0, time_ps[-1] + schedule.PERIOD_PS, start_ps, held)
    times, levels = zip(*points)
    positive = numpy.interp(time_ps, times, levels)
    return VDD + positive, VDD - schedule.SWING_V - positive


def clock_out(time_ps, falls, high_ps, edge_ps):
    """Rail-to-rail trapezoids: each falls at vdd/2 at a time in falls, high for high_ps before it.

    edge_ps is the 0-100% ramp (one for all, or one for each fall), so 20-80% takes 0.6 edge_ps.
    """
    ramps = numpy.broadcast_to(numpy.asarray(edge_ps, dtype=float), (len(falls),))
    times, levels = [time_ps[0]], [0.0]
    for fall, ramp in zip(falls, ramps):
        rise = fall - high_ps
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(time_ps[-1])
    levels.append(0.0)
    return numpy.interp(time_ps, times, levels)


def write(path, time_ps, ckout, positive, negative, supply):
    rows = numpy.column_stack([time_ps * 1e-12, ckout, positive, negative, supply])
    with open(path, "w") as stream:
        stream.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def bench_waves(path, bench, law, high_ps=400.0, edge_ps=30.0, supply_a=-2e-3, edge_of=None):
    """A phase bench's waveform in which code c falls law(c) ps after each rising reference crossing.

    Each period takes the code of the window that holds its reference crossing.
    edge_of(code) may give each window its own 0-100% ramp.
    """
    windows = schedule.windows(bench)
    time_ps = numpy.arange(0.0, windows[-1].end_ps + STEP_PS, STEP_PS)
    falls, ramps = [], []
    for period in range(int(windows[-1].end_ps // schedule.PERIOD_PS) + 1):
        crossing = period * schedule.PERIOD_PS
        code = [window.code for window in windows if window.start_ps <= crossing][-1]
        falls.append(crossing + law(code))
        ramps.append(edge_of(code) if edge_of else edge_ps)
    ckout = clock_out(time_ps, falls, high_ps, ramps)
    positive, negative = reference(time_ps)
    write(path, time_ps, ckout, positive, negative, numpy.full_like(time_ps, supply_a))
    return windows
