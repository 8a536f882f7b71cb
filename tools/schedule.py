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
# Every code is simulated twice, each time from its own operating point. The
# clocks sit balanced until START_PS and then join their steady waveforms at
# the phase lead. A first pass of FIRST_PERIODS from the ideal law finds where
# the code's load difference settles. The reading pass starts from there
# and runs MIN_PERIODS to MAX_PERIODS, until its own settle estimate passes
# (see reading_pass()).
START_PS      = 20.0
FIRST_PERIODS = 5
BLOCK_PERIODS = 2                   # four blocks end each reading, for the settle check
MAX_PERIODS   = 61
SENS_PERIODS  = 6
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
    "accuracy": [0, 64, 127],
}

LAW_OFFSET_PS = 200.0


def start_phase_ps(code):
    """First estimate of the steady crossing of code's load difference after a rising crossing of cki.

    On the ideal law the load difference of code c crosses zero 200 ps +
    c LSB after cki does. The first pass of each code starts there.
    """
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return LAW_OFFSET_PS + LSB_PS * code


def lead_band(code_list):
    """(lowest, highest) start phase that the clock text of a bench must serve."""
    leads = [start_phase_ps(code) for code in code_list]
    return min(leads) - LEAD_MARGIN_PS, max(leads) + LEAD_MARGIN_PS


def codes(name):
    if name not in CODES:
        raise KeyError(f"no code list for bench {name!r}")
    return list(CODES[name])


def run_periods(name):
    """Periods of a reading pass's transient: one past the last pause, so a pause always comes first."""
    codes(name)
    return MAX_PERIODS + 1


def stop_ps(periods=MAX_PERIODS):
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
    to its steady level half an edge later. Corners that some starts skip
    are clamped to the join, so one text serves every start in lead_band.
    """
    ramp = CLOCK_EDGE_PS / 2
    middle = -SWING_V / 2
    lowest, highest = lead_band(code_list)
    earliest, latest = lowest + ramp, highest + ramp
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


def sensitivity_file(node):
    return f"sens_{node}.dat"


# -----------------------------------------------------------------------------
# Saved vectors
# -----------------------------------------------------------------------------

SAVED = ("v(ckout) v(xdut.out_p) v(xdut.out_n) v(cki_src_p) v(cki_src_n) i(vdd) "
         "v(xdut.vbn) v(xdut.vbp) v(xdut.vbd)")
CORE_SAVED = "v(out_p) v(out_n) v(cki_src_p) v(cki_src_n) i(vdd) v(vbn) v(vbp) v(vbd)"
LOAD = {"chain": ("v(xdut.out_p)", "v(xdut.out_n)"), "core": ("v(out_p)", "v(out_n)")}
NODES = {"chain": ("v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbd)"), "core": ("v(vbn)", "v(vbp)", "v(vbd)")}

# The switch leaves the hold node floating while ckout is low, and at
# ss_cold Newton and gmin stepping cannot settle its leakage balance, so
# ngspice fell back to a transient operating point. Each deck holds the node
# at the level that the switch samples (.ic), and the control block checks
# that the node started there.
HOLD_NODE = "v(xload.hold)"
HOLD_SOURCE = "v(hold_in)"
HOLD_TOLERANCE_V = 1e-3


def saved(name):
    """Vectors that a bench writes: the core bench holds pi_core at its top level."""
    return CORE_SAVED if name == "core" else SAVED


# -----------------------------------------------------------------------------
# Sensitivity runs
# -----------------------------------------------------------------------------
# Code 64 is run again with a DC current into one bias node at a time. The
# currents move each node by 4 to 7 mV at the four corners (about 3.0 to
# 4.0 mV/uA on vbn, 0.8 to 1.1 on vbp and 2.3 to 3.0 on vbd).

SENSITIVITY_CODE = 64
SENSITIVITY_A = {
    "vbn": 1.5e-6,
    "vbp": 6.0e-6,
    "vbd": 2.0e-6,
}


# -----------------------------------------------------------------------------
# Control block
# -----------------------------------------------------------------------------
# The first pass measures the rising crossings of the load difference after
# its last three rising crossings of cki, and takes the steady phase from
# those three by Aitken's extrapolation, p3 + d2 q/(1 - q) with q = d2/d1.
# When the steps do not decay geometrically (q outside 0 to AITKEN_MAX_RATIO,
# as at code 0, where a fast mode of the other sign overlaps) the load's own
# ratio LOAD_RATIO is taken instead.
#
# The steady phase is not the best start. A balanced start reaches the steady
# waveform only at a code-dependent offset from it (0 to 7 ps at tt, up to
# 20 ps at ss_hot), so the start is moved by the error left at the last
# measured period over the start sensitivity of that period, LEAD_SHARE
# ratio**3: a start error passes to the first period at about 0.94 and then
# decays with the load (0.45 to 0.58 at period 4, at tt and ss_cold, from
# first passes against their reading passes).

AITKEN_MAX_RATIO = 0.9
LOAD_RATIO       = 0.8
LEAD_SHARE       = 0.94
LEAD_MARGIN_PS   = 50.0


def first_pass_windows(code):
    """[(period, cki crossing in ps)] of the periods that the first pass of code measures."""
    lead = start_phase_ps(code)
    return [(period, START_PS - lead + period * PERIOD_PS) for period in range(FIRST_PERIODS - 3, FIRST_PERIODS)]


def _seconds(value_ps):
    return f"{value_ps:.6g}p"


def first_pass(code, load):
    positive, negative = load
    stop = START_PS + FIRST_PERIODS * PERIOD_PS
    lines = [f"tran {_seconds(TSTEP_PS)} {_seconds(stop)} 0 {_seconds(TMAX_PS)}",
             "rusage trantime",
             f"let load = {positive} - {negative}",
             "let clock = v(cki_src_p) - v(cki_src_n)"]
    for rank, (period, crossing) in enumerate(first_pass_windows(code), start=1):
        lines += [f"meas tran clock_{rank} when clock=0 rise=1 td={_seconds(crossing - PERIOD_PS / 4)}",
                  f"meas tran load_{rank} when load=0 rise=1 td={_seconds(crossing + PERIOD_PS / 8)}",
                  f"let phase_{rank} = (load_{rank} - clock_{rank}) * 1e12"]
    lower, upper = start_phase_ps(code) - LEAD_MARGIN_PS, start_phase_ps(code) + LEAD_MARGIN_PS
    lines += ["let step_1 = phase_2 - phase_1",
              "let step_2 = phase_3 - phase_2",
              f"let ratio = {LOAD_RATIO:g}",
              "if abs(step_1) > 1e-3",
              "  let measured = step_2 / step_1",
              f"  if measured > 0 and measured < {AITKEN_MAX_RATIO:g}",
              "    let ratio = measured",
              "  end",
              "end",
              "let steady = phase_3 + step_2 * ratio / (1 - ratio)",
              f"let start = {start_phase_ps(code):.10g} + (steady - phase_3) / ({LEAD_SHARE:g} * ratio * ratio * ratio)",
              f"if start < {lower:.10g} or start > {upper:.10g}",
              f"  echo Error: code {code}, the first pass puts its start at $&start ps, "
              f"outside {lower:.10g} to {upper:.10g} ps",
              "end",
              f"echo code {code}: first pass phases $&phase_1 $&phase_2 $&phase_3 ps, ratio $&ratio, "
              "steady phase $&steady ps, start at $&start ps"]
    return lines


def hold_check(label):
    return [f"let hold_error = abs({HOLD_NODE}[0] - {HOLD_SOURCE}[0])",
            f"if hold_error > {HOLD_TOLERANCE_V:g}",
            f"  echo Error: {label}, the hold node started $&hold_error V from its initial condition",
            "end"]


# -----------------------------------------------------------------------------
# Reading pass
# -----------------------------------------------------------------------------
# A reading pass pauses after MIN_PERIODS and then every block. It stops
# once the load crossing of its last four blocks, and in the chain the
# sampling edge too, leaves less than STOP_LSB by the geometric rule of
# tools/phase.py, and every bias node decays over the same blocks with at
# most STOP_NODE_LEFT_V left, or at MAX_PERIODS. phase.py then judges the
# written run by its own full rule, so the pause only saves the periods
# that a settled code does not need.
#
# STOP_LSB is under a third of the settle limit, because the bias drift
# adds to it. The sampling edge moves by up to 1.9 ps for each mV of vbd
# and 0.2 ps for each mV of vbn or vbp (sensitivity runs at tt and ss_hot),
# so each node limit is about 0.012 LSB or less. The stop rule's floor is
# half of phase.py's, because the edge of a converter whose delay still
# drifts steps by about 0.01 LSB a block, where a read at the full floor
# passed 0.027 LSB and phase.py found 0.10 LSB. The clocks kick the bias
# nodes when they start, and the kick peaks 2 to 3 ns later, so no reading
# can settle before MIN_PERIODS. A pause comes 0.85 of a period after the
# load crossing that ends a block, after the sampling edge that follows it.

MIN_PERIODS     = 13
STOP_LSB        = 0.03
STOP_FLOOR_LSB  = 0.005
STOP_NOISE_BAND = 2.0
STOP_RATIO      = 0.86 ** BLOCK_PERIODS
STOP_NODE_V     = 1e-6
STOP_NODE_RATIO = 0.93 ** (BLOCK_PERIODS / 4)
STOP_NODE_LEFT_V = {"vbn": 50e-6, "vbp": 50e-6, "vbd": 10e-6}
PAUSE_PERIODS   = 0.85


def bound_arithmetic():
    """Control lines from the phases phase_0 to phase_7 (ps) to bound (LSB), 1e3 where no decay shows."""
    slowest = STOP_RATIO / (1 - STOP_RATIO)
    lines = [f"let mean_{block} = (phase_{2 * block} + phase_{2 * block + 1}) / 2" for block in range(4)]
    lines += [f"let step_{rank} = (mean_{rank} - mean_{rank - 1}) / {LSB_PS:.10g}" for rank in (1, 2, 3)]
    lines += ["let bound = 1e3",
              f"if abs(step_2) < {STOP_FLOOR_LSB:g} and abs(step_3) < {STOP_NOISE_BAND * STOP_FLOOR_LSB:g}",
              f"  let bound = {slowest:.10g} * max(abs(step_2), abs(step_3))",
              "end",
              f"if abs(step_2) >= {STOP_FLOOR_LSB:g} and abs(step_3) < {STOP_FLOOR_LSB:g} and abs(step_1) >= {STOP_FLOOR_LSB:g}",
              "  let ratio = step_2 / step_1",
              "  if ratio >= 0 and ratio < 1",
              f"    let bound = max({slowest:.10g} * abs(step_3), abs(step_2) * ratio * ratio / (1 - ratio))",
              "  end",
              "end",
              f"if abs(step_3) >= {STOP_FLOOR_LSB:g} and abs(step_2) >= {STOP_FLOOR_LSB:g} and abs(step_1) >= {STOP_FLOOR_LSB:g}",
              "  let ratio = max(step_2 / step_1, step_3 / step_2)",
              "  if min(step_2 / step_1, step_3 / step_2) >= 0 and ratio < 1",
              "    let bound = abs(step_3) * ratio / (1 - ratio)",
              "  end",
              "end"]
    return lines


def decision_arithmetic():
    return ["let settled = 0",
            f"if bound < {STOP_LSB:g} and nodes_decay = 1 and nodes_left < 1",
            "  let settled = 1",
            "end"]


def stop_arithmetic():
    """Control lines from the phases phase_0 to phase_7 (ps) to settled (1 or 0) and bound (LSB)."""
    return bound_arithmetic() + decision_arithmetic()


def edge_arithmetic():
    """Control lines that take the bound of the sampling edge's phases too, the larger of the two."""
    return ["let bound_load = bound",
            *[f"let phase_{rank} = edge_list[{rank}]" for rank in range(8)],
            *bound_arithmetic(),
            "let bound = max(bound, bound_load)"]


def stop_measures(load, nodes, edge=False):
    """Control lines that measure the last eight load phases (and sampling edges) and the bias nodes' blocks."""
    positive, negative = load
    block = BLOCK_PERIODS * PERIOD_PS * 1e-12
    lines = [f"let load = {positive} - {negative}",
             "let clock = v(cki_src_p) - v(cki_src_n)",
             "let ckout_mid = vecmax(v(ckout)) / 2" if edge else "let ckout_mid = 0",
             "let rank = 0",
             "while rank < 8",
             f"  let crossing = ({START_PS:g} - $lead_used + (periods_done - 7 + rank) * {PERIOD_PS:g}) * 1e-12",
             f"  let from = crossing - {PERIOD_PS / 4 * 1e-12:.6g}",
             "  let clock_at = -1",
             "  meas tran clock_at when clock=0 rise=1 td=$&from",
             f"  let from = clock_at + {PERIOD_PS / 8 * 1e-12:.6g}",
             "  let load_at = -1",
             "  meas tran load_at when load=0 rise=1 td=$&from",
             "  let phase_list[rank] = (load_at - clock_at) * 1e12",
             *(["  let from = load_at + 1e-12",
                "  let edge_at = -1",
                "  meas tran edge_at when v(ckout)=$&ckout_mid fall=1 td=$&from",
                "  let edge_list[rank] = (edge_at - clock_at) * 1e12"] if edge else []),
             "  let rank = rank + 1",
             "end",
             *[f"let phase_{rank} = phase_list[{rank}]" for rank in range(8)],
             f"let window_to = ({START_PS:g} + periods_done * {PERIOD_PS:g}) * 1e-12",
             "let nodes_decay = 1",
             "let nodes_left = 0"]
    for node in nodes:
        limit = STOP_NODE_LEFT_V[node.split(".")[-1].rstrip(")").split("(")[-1]]
        lines += [f"let node_limit = {limit:g}",
                  "let node_means = vector(4)",
                  "let rank = 0",
                  "while rank < 4",
                  f"  let from = window_to - (4 - rank) * {block:.6g}",
                  f"  let to = from + {block:.6g}",
                  "  let node_mean = -1",
                  f"  meas tran node_mean avg {node} from=$&from to=$&to",
                  "  let node_means[rank] = node_mean",
                  "  let rank = rank + 1",
                  "end",
                  "let node_1 = node_means[1] - node_means[0]",
                  "let node_2 = node_means[2] - node_means[1]",
                  "let node_3 = node_means[3] - node_means[2]",
                  *node_decay_arithmetic()]
    return lines


def node_decay_arithmetic():
    """Control lines from the node steps node_1 to node_3 (V) to node_left, the drift that phase.py bounds, or nodes_decay 0."""
    floor = f"{STOP_NODE_V:g}"
    slowest = f"{STOP_NODE_RATIO / (1 - STOP_NODE_RATIO):.10g}"
    return ["let node_left = 0",
            f"if abs(node_2) < {floor} and abs(node_3) < {floor}",
            f"  let node_left = {slowest} * max(abs(node_2), abs(node_3))",
            "else",
            f"  if abs(node_3) < {floor}",
            f"    if abs(node_1) < {floor}",
            "      let nodes_decay = 0",
            "    else",
            "      let node_ratio = node_2 / node_1",
            "      if node_ratio < 0 or node_ratio >= 1",
            "        let nodes_decay = 0",
            "      else",
            f"        let node_left = max({slowest} * abs(node_3), abs(node_2) * node_ratio * node_ratio / (1 - node_ratio))",
            "      end",
            "    end",
            "  else",
            f"    if abs(node_1) < {floor} or abs(node_2) < {floor}",
            "      let nodes_decay = 0",
            "    else",
            "      let node_ratio = max(node_2 / node_1, node_3 / node_2)",
            "      if min(node_2 / node_1, node_3 / node_2) < 0 or node_ratio >= 1",
            "        let nodes_decay = 0",
            "      else",
            "        let node_left = abs(node_3) * node_ratio / (1 - node_ratio)",
            "      end",
            "    end",
            "  end",
            "end",
            "let nodes_left = max(nodes_left, node_left / node_limit)"]


def reading_pass(label, wave, vectors, load, nodes, edge=False):
    pause = f"({START_PS:g} + periods_done * {PERIOD_PS:g} + {PAUSE_PERIODS * PERIOD_PS:g}) * 1e-12"
    # destroy all takes every vector with it, so the loop's vectors are made
    # in the plot of the reading once it runs
    return ["reset", f"option method={METHOD}", "delete all",
            f"let pause_at = {pause.replace('periods_done', str(MIN_PERIODS))}",
            "stop when time > $&pause_at",
            "run",
            f"let periods_done = {MIN_PERIODS}",
            "let phase_list = vector(8)",
            "let edge_list = vector(8)",
            "let settled = 0",
            "while settled = 0",
            *["  " + line for line in stop_measures(load, nodes, edge)],
            *["  " + line for line in bound_arithmetic()],
            *(["  " + line for line in edge_arithmetic()] if edge else []),
            *["  " + line for line in decision_arithmetic()],
            f"  if settled = 0 and periods_done >= {MAX_PERIODS}",
            "    let settled = 2",
            "  end",
            "  if settled = 0",
            f"    let periods_done = periods_done + {BLOCK_PERIODS}",
            f"    let pause_at = {pause}",
            "    delete all",
            "    stop when time > $&pause_at",
            "    resume",
            "  end",
            "end",
            f"echo {label}: reading stopped after $&periods_done periods, $&bound LSB estimated",
            "delete all",
            "rusage trantime", *hold_check(label),
            f"wrdata {wave} {vectors}", "destroy all"]


def sensitivity_pass(label, wave, vectors):
    return ["reset", f"option method={METHOD}", "delete all", "run", "rusage trantime", *hold_check(label),
            f"wrdata {wave} {vectors}", "destroy all"]


def control(code_list, vectors=SAVED, load=LOAD["chain"], nodes=NODES["chain"], edge=True):
    # The optran line switches off ngspice's transient operating point, so
    # that an operating point which Newton and gmin or source stepping miss
    # fails the run instead of starting it from a ramped state.
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "optran 1 1 1 0 10u 0"]
    for code in code_list:
        lines += [f"* code {code}",
                  f"alterparam code = {code}",
                  f"alterparam lead = {start_phase_ps(code):.10g}",
                  "reset",
                  f"option method={METHOD}",
                  *first_pass(code, load),
                  "alterparam lead = $&start",
                  "set lead_used = $&start"]
        if code == SENSITIVITY_CODE:
            lines.append("set sensitivity_lead = $&start")
        lines += ["destroy all", *reading_pass(f"code {code}", wave_file(code), vectors, load, nodes, edge)]
    if SENSITIVITY_CODE in code_list:
        lines += [f"* sensitivity runs, code {SENSITIVITY_CODE} from the same start",
                  f"alterparam code = {SENSITIVITY_CODE}",
                  "alterparam lead = $sensitivity_lead",
                  f"alterparam periods = {SENS_PERIODS}"]
        for node, current in SENSITIVITY_A.items():
            lines += [f"alterparam sens_{node} = {current:g}",
                      *sensitivity_pass(f"sensitivity run of {node}", sensitivity_file(node), vectors),
                      f"alterparam sens_{node} = 0"]
    return lines + [".endc"]


def stimulus(name):
    code_list = codes(name)
    head = [f"* stimulus_{name}.inc  generated by tools/schedule.py, do not edit",
            f".param code = {code_list[0]} lead = {start_phase_ps(code_list[0]):.10g}",
            f".param periods = {run_periods(name)} tstep_ps = {TSTEP_PS:g} tmax_ps = {TMAX_PS:g}",
            f".param trtol = {TRTOL:g}",
            f".param start_ps = {START_PS:g} period_ps = {PERIOD_PS:g}",
            " ".join([".param", *[f"sens_{node} = 0" for node in SENSITIVITY_A]]),
            f".save {saved(name)} {HOLD_NODE} {HOLD_SOURCE}"]
    kind = "core" if name == "core" else "chain"
    body = joined_clock_sources(code_list, CLOCK_PERIODS) + code_sources() + control(code_list, saved(name), LOAD[kind], NODES[kind], kind == "chain")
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
STARTUP_RAMP_NS      = 550.0
STARTUP_STILL_NS     = 200.0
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
