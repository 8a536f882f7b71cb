#!/usr/bin/env python3
# =============================================================================
# schedule.py  code runs and stimulus of the phase decks
# =============================================================================
"""Code runs of the phase benches, and the stimulus files made from them.

Run as a script it writes benches/stimulus_BENCH.inc for every bench, which
the decks include. Those files are generated, and say so in their first line.
"""

import argparse
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# Clock and timing
# -----------------------------------------------------------------------------

PERIOD_PS     = 800.0
QUADRATURE_PS = 200.0
SWING_V       = 0.25
CLOCK_EDGE_PS = 40.0 / 0.6          # 0-100% ramp of a 40 ps 20-80% edge
BITS          = 7
LSB_PS        = 200.0 / 128

# -----------------------------------------------------------------------------
# Runs of the phase decks
# -----------------------------------------------------------------------------
# Every code is simulated from its own operating point. The clocks sit
# balanced until START_PS and then join their steady waveforms, shifted so
# that the start falls where that code's load waveform crosses its middle.

# The phase decks run RUN_PERIODS a code, the carry deck included, because
# the extracted core starts further from the shifts below, which were fitted
# on the schematic (failure notes 3.13, 4.14 and 4.18); BENCH_PERIODS lists
# the decks that run longer.
START_PS      = 20.0
RUN_PERIODS   = 32
BLOCK_PERIODS = 4                   # three blocks end each run, for the settle check
CLOCK_PERIODS = 128                 # clock corners written, the longest run allowed

# Transient settings, chosen against a reference run at a 0.25 ps step and
# reltol = 1e-5 (failure note 4.9). The phase decks integrate with the
# trapezoidal rule, set in their control block because the configuration's
# option line sets gear for every other bench and wins over a deck's.
TSTEP_PS      = 10.0
TMAX_PS       = 2.0
TRTOL         = 7.0
METHOD        = "trap"

CODES = {
    "whole":    [0, 16, 32, 48, 64, 80, 96, 112, 127],
    "carry":    [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127],
    "mismatch": [0, 63, 64, 127],
    "core":     [0, 16, 32, 48, 64, 80, 96, 112, 127],
}

LAW_OFFSET_PS = 200.0

# The balanced start sits on the steady waveform only near code 64. Elsewhere
# a code's reading starts off by -5 to +16.5 ps and decays at 0.79 a period
# (the load's 3.8 ns), and moving the start by 1 ps moves that error by
# 0.94 ps. The shifts below cancel the start error fitted at tt on the whole
# and carry decks (schematic, failure note 4.11), and are interpolated
# between the listed codes.
START_SHIFT_PS = {
    0:     1.2,
    1:     3.9,
    2:     5.1,
    4:     6.1,
    8:     6.4,
    16:    5.5,
    32:    3.6,
    48:    2.0,
    64:    0.1,
    80:   -3.0,
    96:   -9.0,
    112: -15.2,
    127: -10.3,
}


def start_shift_ps(code):
    listed = sorted(START_SHIFT_PS)
    for low, high in zip(listed, listed[1:]):
        if low <= code <= high:
            share = (code - low) / (high - low)
            return START_SHIFT_PS[low] + share * (START_SHIFT_PS[high] - START_SHIFT_PS[low])
    raise ValueError(f"code {code} is outside {listed[0]} to {listed[-1]}")


def start_phase_ps(code):
    """Instant of the clock cycle, after a rising zero crossing of cki, at which a run of code starts.

    On the ideal law the load difference of code c crosses zero 200 ps +
    c LSB after cki does, where the steady load waveform passes the
    balanced state of the operating point. The measured shift of each code
    is added to that instant.
    """
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return LAW_OFFSET_PS + LSB_PS * code + start_shift_ps(code)


def codes(name):
    if name not in CODES:
        raise KeyError(f"no code list for bench {name!r}")
    return list(CODES[name])


# A mismatch draw moves the end codes by up to 26 ps, so they start that far
# from their steady phase and need one or two blocks more (failure note 4.20).
BENCH_PERIODS = {"mismatch": 40}


def run_periods(name):
    return BENCH_PERIODS.get(name, RUN_PERIODS)


def stop_ps(periods=RUN_PERIODS):
    return START_PS + periods * PERIOD_PS


# -----------------------------------------------------------------------------
# Stimulus text
# -----------------------------------------------------------------------------

def _pwl(points):
    words = []
    for time, level in points:
        words.append(f"{time:.3f}p {level}")
    lines, line = [], "+ PWL("
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def clock_points(delay_ps, stop, start_ps=0.0, held=None):
    """Leg voltage against vdd (0 high, -SWING_V low) of the positive leg.

    delay_ps is a rising zero crossing. With held None the leg sits at its
    common mode until start_ps and then joins its steady waveform; with held
    "high" or "low" it sits there until start_ps and starts with a full edge.
    """
    half, ramp = PERIOD_PS / 2, CLOCK_EDGE_PS / 2
    high, low, middle = 0.0, -SWING_V, -SWING_V / 2
    crossing = delay_ps - PERIOD_PS * (1 + max(0.0, start_ps - delay_ps) // PERIOD_PS)
    edges = []
    while crossing - ramp < stop:
        edges += [(crossing, high), (crossing + half, low)]
        crossing += PERIOD_PS
    points = [(0.0, {"high": high, "low": low, None: middle}[held])]
    begin = start_ps
    if held is not None:
        if start_ps > 0:
            points.append((start_ps, points[0][1]))
    else:
        across = [edge for edge in edges if abs(edge[0] - start_ps) < ramp]
        if across:
            # The start lies on an edge, which passes the middle at its centre.
            points.append((across[0][0], middle))
            points.append((across[0][0] + ramp, across[0][1]))
            begin = across[0][0] + ramp
        else:
            level = [after for edge, after in edges if edge < start_ps][-1]
            points.append((max(0.0, start_ps - ramp / 2), middle))
            points.append((start_ps + ramp / 2, level))
            begin = start_ps + ramp / 2
    for edge, after in edges:
        level = points[-1][1]
        if edge - ramp < begin or level == after:
            continue
        points += [(edge - ramp, level), (edge + ramp, after)]
    return points


def clock_sources(stop, start_ps=0.0, held=None):
    lines = ["* clocks, each leg from a source at vdd + PWL through 50 ohm"]
    for clock, delay in (("cki", 0.0), ("ckq", QUADRATURE_PS)):
        positive = clock_points(delay, stop, start_ps, held)
        negative = [(time, round(-SWING_V - level, 6) + 0.0) for time, level in positive]
        for leg, points in (("p", positive), ("n", negative)):
            lines.append(f"v{clock}_{leg} {clock}_src_{leg} vdd")
            lines.append(_pwl(points))
            lines.append(f"r{clock}_{leg} {clock}_src_{leg} {clock}_{leg} 50")
    return lines


def steady_points(delay_ps, first_ps, last_ps):
    """(time, level) corners of a steady positive leg whose rising crossings lie at delay_ps mod PERIOD_PS."""
    half, ramp = PERIOD_PS / 2, CLOCK_EDGE_PS / 2
    high, low = 0.0, -SWING_V
    crossing = delay_ps + PERIOD_PS * ((first_ps - delay_ps) // PERIOD_PS - 1)
    points = []
    while crossing - ramp <= last_ps:
        points += [(crossing - ramp, low), (crossing + ramp, high), (crossing + half - ramp, high), (crossing + half + ramp, low)]
        crossing += PERIOD_PS
    return points


def _number(value):
    return f"{value:.10g}"


def level_expression(points, first_ps, last_ps, at):
    """Level of the piecewise-linear leg at the expression at, for at between first_ps and last_ps."""
    inside = [index for index in range(len(points) - 1) if points[index + 1][0] > first_ps and points[index][0] < last_ps]
    level = points[inside[0]][1]
    terms = [_number(level)]
    for index in inside:
        (begin, low), (end, high) = points[index], points[index + 1]
        if high != low:
            share = f"min(1, max(0, (({at}) - {_number(begin)}) / {_number(end - begin)}))"
            terms.append(f"{_number(high - low)} * {share}")
    return " + ".join(terms)


def joined_leg(delay_ps, periods, code_list):
    """(time, level) text pairs of a positive leg started balanced, for any code of code_list.

    Times and levels are numparam expressions of the parameter lead (ps),
    which is start_phase_ps of the code being run. In the frame of cki the
    run starts at lead, and the leg moves from the middle level at START_PS
    to its steady level half an edge later. Corners that some codes skip
    are clamped to the join, so one text serves every code of the bench.
    """
    ramp = CLOCK_EDGE_PS / 2
    middle = -SWING_V / 2
    leads = [start_phase_ps(code) for code in code_list]
    earliest, latest = min(leads) + ramp, max(leads) + ramp
    points = steady_points(delay_ps, earliest - PERIOD_PS, latest + (periods + 1) * PERIOD_PS)
    text = [("0", _number(middle)), (f"{START_PS:g}e-12", _number(middle)),
            (f"{START_PS + ramp:.6g}e-12", "{" + level_expression(points, earliest, latest, "lead + " + _number(ramp)) + "}")]
    rank = 0
    for time, level in points:
        if time <= earliest:
            continue
        if time > latest:
            text.append((f"{{({_number(time)} - lead + {_number(START_PS)}) * 1e-12}}", _number(level)))
            continue
        rank += 1
        frame = f"max({_number(time)}, lead + {_number(ramp + 0.01 * rank)})"
        text.append((f"{{({frame} - lead + {_number(START_PS)}) * 1e-12}}",
                     "{" + level_expression(points, earliest, latest + 1.0, frame) + "}"))
    return text


def _pwl_text(pairs):
    lines, line = [], "+ PWL("
    for time, level in pairs:
        word = f"{time} {level}"
        if len(line) + len(word) > 76 and line != "+ ":
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def _negative(level):
    if level.startswith("{"):
        return "{" + f"{-SWING_V:g} - ({level[1:-1]})" + "}"
    return _number(-SWING_V - float(level))


def joined_clock_sources(code_list, periods):
    lines = ["* clocks, each leg from a source at vdd + PWL through 50 ohm"]
    for clock, delay in (("cki", 0.0), ("ckq", QUADRATURE_PS)):
        positive = joined_leg(delay, periods, code_list)
        negative = [(time, _negative(level)) for time, level in positive]
        for leg, pairs in (("p", positive), ("n", negative)):
            lines.append(f"v{clock}_{leg} {clock}_src_{leg} vdd")
            lines.append(_pwl_text(pairs))
            lines.append(f"r{clock}_{leg} {clock}_src_{leg} {clock}_{leg} 50")
    return lines


def code_sources():
    lines = ["* code pins at rail levels through 50 ohm, from the parameter code"]
    for bit in range(BITS):
        lines.append(f"vcode{bit} code{bit}_src 0 {{vdd * (floor(code / {2 ** bit}) % 2)}}")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 50")
    return lines


def wave_file(code):
    return f"wave_{code}.dat"


SAVED = "v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)"
CORE_SAVED = "v(out_p) v(out_n) v(cki_src_p) v(cki_src_n) i(vdd)"


def saved(name):
    """Vectors that a bench writes: the core bench reads the load nodes, the others ckout."""
    return CORE_SAVED if name == "core" else SAVED


def control(code_list, vectors=SAVED):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in code_list:
        lines += [f"alterparam code = {code}", f"alterparam lead = {start_phase_ps(code):.10g}", "reset",
                  f"option method={METHOD}", "run", "rusage trantime", f"wrdata {wave_file(code)} {vectors}",
                  "destroy all"]
    return lines + [".endc"]


def stimulus(name):
    code_list = codes(name)
    head = [f"* stimulus_{name}.inc  generated by tools/schedule.py, do not edit",
            f".param code = {code_list[0]} lead = {start_phase_ps(code_list[0]):.10g}",
            f".param periods = {run_periods(name)} tstep_ps = {TSTEP_PS:g} tmax_ps = {TMAX_PS:g}",
            f".param trtol = {TRTOL:g}",
            f".param start_ps = {START_PS:g} period_ps = {PERIOD_PS:g}",
            f".save {saved(name)}"]
    body = joined_clock_sources(code_list, CLOCK_PERIODS) + code_sources() + control(code_list, saved(name))
    return "\n".join(head + body) + "\n"


def startup_stimulus():
    """Clocks held with both in the high polarity, code 0.

    The clock edges are written after clock_delay, a parameter of the deck:
    the ramp run sets it beyond its end, so its clocks never start, and the
    clocked run sets it to 0, so they start at STARTUP_CLOCK_NS.
    """
    start = STARTUP_CLOCK_NS * 1e3
    stop = (STARTUP_CLOCK_NS + STARTUP_RUN_NS) * 1e3
    ramp_stop = (STARTUP_RAMP_NS + STARTUP_STILL_NS) * 1e3
    head = ["* stimulus_startup.inc  generated by tools/schedule.py, do not edit",
            f".param tramp = {STARTUP_RAMP_NS:g}n ramp_on = 1 clock_delay = {2 * ramp_stop:g}",
            f".param tstep_ps = {TSTEP_PS:g} tstop_ps = {ramp_stop:g} tmax_ps = {STARTUP_RAMP_TMAX_PS:g}",
            f".param trtol = {TRTOL:g}"]
    lines = ["* clocks, each leg from a source at vdd + PWL through 50 ohm"]
    for clock, delay in (("cki", 0.0), ("ckq", QUADRATURE_PS)):
        positive = clock_points(delay, stop, start, "high")
        negative = [(time, round(-SWING_V - level, 6) + 0.0) for time, level in positive]
        for leg, points in (("p", positive), ("n", negative)):
            pairs = [(f"{time:.3f}p" if time == 0 else f"{{{time * 1e-12:.6e} + clock_delay * 1e-12}}", f"{level:g}")
                     for time, level in points]
            lines.append(f"v{clock}_{leg} {clock}_src_{leg} vdd")
            lines.append(_pwl_text(pairs))
            lines.append(f"r{clock}_{leg} {clock}_src_{leg} {clock}_{leg} 50")
    pins = ["* code 0 at rail level through 50 ohm"]
    pins += [f"vcode{bit} code{bit}_src 0 0\nrcode{bit} code{bit}_src code{bit} 50" for bit in range(BITS)]
    runs = [".control", "set wr_singlescale", "set wr_vecnames",
            "run", "rusage trantime", "wrdata ramp.dat v(ckout) v(vdd) i(vdd)", "destroy all",
            "alterparam ramp_on = 0", "alterparam clock_delay = 0", f"alterparam tstop_ps = {stop:g}",
            f"alterparam tmax_ps = {STARTUP_TMAX_PS:g}", "reset",
            "run", "rusage trantime", "wrdata wave.dat v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)", ".endc"]
    return "\n".join(head + lines + pins + runs) + "\n"


# The start-up deck runs twice. The ramp run brings the supply up over ten
# times the slowest bias time constant with the clocks still, and stays
# still for STARTUP_STILL_NS, at a loose time step because nothing is
# clocked. The clocked run starts from the operating point of that still
# state, which phase.py checks against the end of the ramp run, holds the
# clocks for STARTUP_CLOCK_NS and runs them for STARTUP_RUN_NS. A start
# that settles later than the run allows reads as unsettled and fails the
# row. 3 ps reads the settling time within one period of 2 ps at every
# corner, because the 0.5 LSB band that settles it is far wider than the
# step error.
STARTUP_RAMP_NS      = 250.0
STARTUP_STILL_NS     = 100.0
STARTUP_RAMP_TMAX_PS = 20.0
STARTUP_CLOCK_NS     = 10.0
STARTUP_RUN_NS       = 120.0
STARTUP_TMAX_PS      = 3.0


def files():
    """{file name: text} of every generated stimulus."""
    found = {f"stimulus_{name}.inc": stimulus(name) for name in CODES}
    found["stimulus_startup.inc"] = startup_stimulus()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stimulus files of the phase benches")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "benches"))
    parser.add_argument("--check", action="store_true", help="fail if a written file differs")
    args = parser.parse_args(argv)
    stale = []
    for name, text in files().items():
        path = Path(args.out, name)
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print(f"stale stimulus files: {' '.join(stale)} (run tools/schedule.py)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
