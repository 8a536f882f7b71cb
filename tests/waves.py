# =============================================================================
# waves.py  synthetic bench waveforms of known phase
# =============================================================================

import numpy

import schedule
from phase import COLUMNS, CORE_COLUMNS

VDD = 1.2
STEP_PS = 2.0


def reference(time_ps, start_ps=0.0, held=None, delay_ps=0.0):
    points = schedule.clock_points(delay_ps, time_ps[-1] + schedule.PERIOD_PS, start_ps, held)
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


def first_crossing_ps(code):
    return schedule.START_PS - schedule.start_phase_ps(code)


def code_reference(time_ps, code):
    """Both cki legs of a code's run, balanced until START_PS."""
    return reference(time_ps, schedule.START_PS, None, first_crossing_ps(code))


def fall_times(code, phase_of, periods=schedule.RUN_PERIODS):
    """{period index: fall time} of the falls that a synthetic run holds."""
    stop = schedule.stop_ps(periods)
    first = first_crossing_ps(code)
    falls = {index: first + index * schedule.PERIOD_PS + phase_of(index) for index in range(periods + 2)}
    return {index: fall for index, fall in falls.items() if schedule.START_PS + 100.0 < fall < stop - 50.0}


def read_periods(code, phase_ps=431.7, periods=schedule.RUN_PERIODS):
    """Period indices of the blocks that phase.py reads, for a steady phase_ps."""
    return sorted(fall_times(code, lambda index: phase_ps, periods))[-4 * schedule.BLOCK_PERIODS:]


def code_run(path, code, phase_of, high_ps=400.0, edge_ps=30.0, supply_a=-2e-3, periods=schedule.RUN_PERIODS):
    """One code's run: ckout falls phase_of(k) ps after the k-th rising crossing of cki.

    The clocks start at START_PS as the deck's do, with cki crossing at
    START_PS - lead (mod one period), lead being the code's start phase.
    """
    stop = schedule.stop_ps(periods)
    time_ps = numpy.arange(0.0, stop + STEP_PS / 2, STEP_PS)
    falls = list(fall_times(code, phase_of, periods).values())
    ckout = clock_out(time_ps, falls, high_ps, edge_ps)
    positive, negative = code_reference(time_ps, code)
    write(path, time_ps, ckout, positive, negative, numpy.full_like(time_ps, supply_a))


def bench_waves(folder, bench, law, decay=None, codes=None, **options):
    """Write wave_CODE.dat of every code of a bench; code c falls law(c) ps after cki.

    decay(code, period) adds a settling term. options may hold per-code
    callables edge_of and high_of, and code_run's own keywords.
    """
    edge_of, high_of = options.pop("edge_of", None), options.pop("high_of", None)
    for code in codes if codes is not None else schedule.codes(bench):
        extra = dict(options)
        if edge_of:
            extra["edge_ps"] = edge_of(code)
        if high_of:
            extra["high_ps"] = high_of(code)
        code_run(folder / schedule.wave_file(code), code,
                 lambda period, code=code: law(code) + (decay(code, period) if decay else 0.0), **extra)


# -----------------------------------------------------------------------------
# Core bench
# -----------------------------------------------------------------------------

CORE_SWING_V = 0.2
CORE_COMMON_V = 0.9


def write_core(path, time_ps, out_p, out_n, positive, negative, supply):
    rows = numpy.column_stack([time_ps * 1e-12, out_p, out_n, positive, negative, supply])
    with open(path, "w") as stream:
        stream.write(" ".join(CORE_COLUMNS) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def core_run(path, code, phase_of, high_ps=330.0, edge_ps=120.0, swapped=False, periods=schedule.RUN_PERIODS):
    """One code's run of the core bench: out_p - out_n rises through zero phase_of(k) ps after cki.

    The difference stays above zero for high_ps, so a reading of the wrong
    edge or of the swapped difference lands high_ps off.
    """
    stop = schedule.stop_ps(periods)
    time_ps = numpy.arange(0.0, stop + STEP_PS / 2, STEP_PS)
    rises = numpy.array(list(fall_times(code, phase_of, periods).values()))
    difference = (clock_out(time_ps, rises + high_ps, high_ps, edge_ps) / VDD - 0.5) * CORE_SWING_V
    out_p, out_n = CORE_COMMON_V + difference / 2, CORE_COMMON_V - difference / 2
    if swapped:
        out_p, out_n = out_n, out_p
    positive, negative = code_reference(time_ps, code)
    write_core(path, time_ps, out_p, out_n, positive, negative, numpy.full_like(time_ps, -2e-3))


def core_waves(folder, law, decay=None, codes=None, **options):
    """Write wave_CODE.dat of every code of the core bench; code c rises law(c) ps after cki."""
    for code in codes if codes is not None else schedule.codes("core"):
        core_run(folder / schedule.wave_file(code), code,
                 lambda period, code=code: law(code) + (decay(code, period) if decay else 0.0), **options)
