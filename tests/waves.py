# =============================================================================
# waves.py  synthetic bench waveforms of known phase
# =============================================================================

import numpy

import phase
import schedule
from phase import BIAS_NODES, CHAIN, CLOCKED, CORE, RAMP, sensitivity_file

VDD = 1.2
STEP_PS = 2.0
CONVERTER_DELAY_PS = 120.0
LOAD_SWING_V = 0.2
LOAD_COMMON_V = 0.9
LOAD_HIGH_PS = 330.0
LOAD_EDGE_PS = 120.0

RUN_PERIODS = 18                    # length of a synthetic reading pass

BIAS_LEVELS = {"vbn": 0.45, "vbp": 0.62, "vbd": 0.52}

# Node shifts of the three sensitivity runs (V), cross terms included
SHIFTS = {
    "vbn": {"vbn": 5e-3,    "vbp": 0.8e-3,  "vbd": -0.4e-3},
    "vbp": {"vbn": 0.3e-3,  "vbp": -6e-3,   "vbd": 0.5e-3},
    "vbd": {"vbn": -0.2e-3, "vbp": 0.6e-3,  "vbd": 4e-3},
}

# Phase sensitivities (ps per V) of the sampling edge and the load crossing
SENSITIVITY = {
    "edge": {"vbn": 400.0, "vbp": -900.0, "vbd": 1500.0},
    "load": {"vbn": 250.0, "vbp": -600.0, "vbd": 50.0},
}


def write(path, layout, time_ps, signals):
    """Write a wrdata file with the layout's columns; signals maps each signal of the layout to its values."""
    names = ["time", *layout.values()]
    rows = numpy.column_stack([time_ps * 1e-12] + [signals[name] for name in layout])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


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


def load_legs(time_ps, rises, swapped=False):
    """out_p and out_n whose difference rises through zero at each time in rises, high for LOAD_HIGH_PS."""
    rises = numpy.asarray(rises)
    difference = (clock_out(time_ps, rises + LOAD_HIGH_PS, LOAD_HIGH_PS, LOAD_EDGE_PS) / VDD - 0.5) * LOAD_SWING_V
    out_p, out_n = LOAD_COMMON_V + difference / 2, LOAD_COMMON_V - difference / 2
    return (out_n, out_p) if swapped else (out_p, out_n)


def first_crossing_ps(code):
    return schedule.START_PS - schedule.start_phase_ps(code)


def code_reference(time_ps, code):
    """Both cki legs of a code's run, balanced until START_PS."""
    return reference(time_ps, schedule.START_PS, None, first_crossing_ps(code))


def fall_times(code, phase_of, periods=RUN_PERIODS):
    """{period index: edge time} of the edges that a synthetic run holds."""
    stop = schedule.stop_ps(periods)
    first = first_crossing_ps(code)
    falls = {index: first + index * schedule.PERIOD_PS + phase_of(index) for index in range(periods + 2)}
    return {index: fall for index, fall in falls.items() if schedule.START_PS + 100.0 < fall < stop - 50.0}


def read_periods(code, phase_ps=431.7, periods=RUN_PERIODS):
    """Period indices of the blocks that phase.py reads, for a steady phase_ps."""
    return sorted(fall_times(code, lambda index: phase_ps, periods))[-4 * schedule.BLOCK_PERIODS:]


def bias_nodes(time_ps, code, drift=None, shift=None):
    """{node: values}: each node at its level, moved by shift (V) and by drift(node, period) (V).

    period is the time in periods after the code's first cki crossing, so a
    drift of A r**period gives block means with the ratio r**BLOCK_PERIODS.
    """
    periods = (time_ps - first_crossing_ps(code)) / schedule.PERIOD_PS
    found = {}
    for node in BIAS_NODES:
        values = numpy.full_like(time_ps, BIAS_LEVELS[node] + (shift or {}).get(node, 0.0))
        if drift:
            values = values + drift(node, periods)
        found[node] = values
    return found


def code_run(path, code, phase_of, load_of=None, high_ps=400.0, edge_ps=30.0, supply_a=-2e-3,
             periods=RUN_PERIODS, drift=None, shift=None, core=False, swapped=False):
    """One code's run: ckout falls phase_of(k) ps after the k-th rising crossing of cki.

    out_p - out_n rises through zero load_of(k) ps after it, by default
    CONVERTER_DELAY_PS before ckout falls. The core bench has no ckout, and
    its load crossing follows phase_of. The clocks start at START_PS as the
    deck's do, with cki crossing at START_PS - lead (mod one period).
    """
    stop = schedule.stop_ps(periods)
    time_ps = numpy.arange(0.0, stop + STEP_PS / 2, STEP_PS)
    if core:
        load_of = phase_of
    elif load_of is None:
        load_of = lambda index: phase_of(index) - CONVERTER_DELAY_PS  # noqa: E731
    out_p, out_n = load_legs(time_ps, list(fall_times(code, load_of, periods).values()), swapped)
    positive, negative = code_reference(time_ps, code)
    signals = {"out_p": out_p, "out_n": out_n, "cki_p": positive, "cki_n": negative,
               "supply": numpy.full_like(time_ps, supply_a), **bias_nodes(time_ps, code, drift, shift)}
    if not core:
        signals["ckout"] = clock_out(time_ps, list(fall_times(code, phase_of, periods).values()), high_ps, edge_ps)
    write(path, CORE if core else CHAIN, time_ps, signals)


def bench_waves(folder, bench, law, decay=None, codes=None, delay=None, drift=None, sensitivity=SENSITIVITY,
                shifts=SHIFTS, sensitivity_runs=True, load_decay=None, **options):
    """Write wave_CODE.dat of every code of a bench, and the three sensitivity runs of code 64.

    Code c falls law(c) ps after cki (the core bench: its load rises then),
    and its load crossing lies delay(c) ps before the fall. decay(code,
    period) adds a settling term to both, load_decay one to the load
    crossing alone, and drift(code) gives the drift function of the bias
    nodes. options may hold per-code callables edge_of
    and high_of, and code_run's own keywords.
    """
    edge_of, high_of = options.pop("edge_of", None), options.pop("high_of", None)
    core = bench == "core"

    def one(path, code, shift=None):
        extra = dict(options)
        rising = (lambda period: 1.0) if shift is None else (lambda period: 1 - phase.LOAD_PERIOD_RATIO ** period)
        if shift is not None:
            extra.setdefault("periods", schedule.SENS_PERIODS)
        if edge_of:
            extra["edge_ps"] = edge_of(code)
        if high_of:
            extra["high_ps"] = high_of(code)
        moved = {kind: sum(values[node] * (shift or {}).get(node, 0.0) for node in BIAS_NODES)
                 for kind, values in sensitivity.items()}
        before = delay(code) if delay else CONVERTER_DELAY_PS

        def phase_of(period):
            return law(code) + (decay(code, period) if decay else 0.0) + moved["load" if core else "edge"] * rising(period)

        def load_of(period):
            extra_ps = load_decay(code, period) if load_decay else 0.0
            return law(code) + (decay(code, period) if decay else 0.0) + extra_ps - before + moved["load"] * rising(period)

        code_run(path, code, phase_of, load_of, drift=drift(code) if drift else None, shift=shift, core=core, **extra)

    for code in codes if codes is not None else schedule.codes(bench):
        one(folder / schedule.wave_file(code), code)
    if sensitivity_runs:
        for node in BIAS_NODES:
            one(folder / sensitivity_file(node), 64, shifts[node])


def core_waves(folder, law, decay=None, codes=None, **options):
    bench_waves(folder, "core", law, decay, codes, **options)


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def bump(time_ps, centre_ps, height_v, width_ps=20e3):
    return height_v * numpy.exp(-((time_ps - centre_ps) / width_ps) ** 2)


def ramp_run(path, rest="low", excursion_v=0.15, still_a=-1.5e-3, still_v=0.02, pulses=(), end_v=VDD,
             after_ns=100.0):
    """ramp.dat: vdd rises over STARTUP_RAMP_NS, ckout leaves its rest rail by excursion_v at mid-ramp.

    pulses are (start, stop) times in ps where ckout is driven to the other rail.
    """
    ramp_ps = schedule.STARTUP_RAMP_NS * 1e3
    time_ps = numpy.arange(0.0, ramp_ps + after_ns * 1e3 + 1.0, 100.0)
    vdd = end_v * numpy.minimum(time_ps / ramp_ps, 1.0)
    departure = bump(time_ps, ramp_ps / 2, excursion_v)
    if rest == "low":
        ckout = still_v * vdd / end_v + departure
    else:
        ckout = vdd - still_v * vdd / end_v - departure
    for start, stop in pulses:
        inside = (time_ps >= start) & (time_ps < stop)
        ckout = numpy.where(inside, vdd - ckout, ckout)
    supply = still_a * vdd / end_v
    write(path, RAMP, time_ps, {"ckout": ckout, "vdd": vdd, "supply": supply})


def clocked_run(path, tau_ns, offset_ps, duty_pct=50.0, still_v=0.02, still_a=-1.5e-3):
    """wave.dat: clocks held high until STARTUP_CLOCK_NS, then ckout settles from offset_ps with tau_ns."""
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    stop = clock + schedule.STARTUP_RUN_NS * 1e3
    time_ps = numpy.concatenate([numpy.arange(0.0, clock - 60e3, 1000.0), numpy.arange(clock - 60e3, stop, STEP_PS)])
    periods = numpy.arange(clock // schedule.PERIOD_PS + 1, stop // schedule.PERIOD_PS)
    falls = [period * schedule.PERIOD_PS + 300.0 + offset_ps * numpy.exp(-(period * schedule.PERIOD_PS - clock) / (tau_ns * 1e3))
             for period in periods]
    ckout = clock_out(time_ps, falls, duty_pct / 100 * schedule.PERIOD_PS, 30.0)
    ckout = numpy.where(time_ps < clock, still_v, ckout)
    positive, negative = reference(time_ps, clock, "high")
    supply = numpy.where(time_ps < clock, still_a, -2e-3)
    write(path, CLOCKED, time_ps, {"ckout": ckout, "cki_p": positive, "cki_n": negative, "supply": supply})
