# =============================================================================
# test_schedule.py  code runs and stimulus of the phase decks
# =============================================================================

import math
import re

import numpy
import pytest

import phase
import schedule

LSB = 200.0 / 128


def evaluate(text, **values):
    """Value of one numparam word of the stimulus, for the given parameters."""
    text = text.strip()
    if text.startswith("{"):
        text = text[1:-1]
    scope = {"min": min, "max": max, "floor": math.floor, **values}
    return eval(text, {"__builtins__": {}}, scope)


def pwl_sources(text):
    """{source name: [(time word, level word)]} of every PWL source."""
    found = {}
    for name, body in re.findall(r"(?m)^(v\w+) \S+ vdd\n((?:\+.*\n)+)", text):
        words = re.findall(r"\{[^}]*\}|[^\s()+]+", " ".join(line[1:] for line in body.split("\n")).replace("PWL", ""))
        found[name] = list(zip(words[0::2], words[1::2]))
    return found


def leg(pairs, lead):
    times = numpy.array([evaluate(time, lead=lead) for time, _ in pairs]) * 1e12
    levels = numpy.array([evaluate(level, lead=lead) for _, level in pairs])
    return times, levels


def rising_crossings(time, value):
    above = value > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


# -----------------------------------------------------------------------------
# Start phase
# -----------------------------------------------------------------------------

def test_first_estimate_is_the_ideal_law():
    assert schedule.start_phase_ps(0) == pytest.approx(200.0)
    assert schedule.start_phase_ps(64) - schedule.start_phase_ps(0) == pytest.approx(100.0)
    assert schedule.start_phase_ps(127) == pytest.approx(200.0 + 127 * LSB)


def test_lead_band_covers_every_code_with_its_margin():
    low, high = schedule.lead_band([16, 0, 127])
    assert low == pytest.approx(200.0 - schedule.LEAD_MARGIN_PS)
    assert high == pytest.approx(200.0 + 127 * LSB + schedule.LEAD_MARGIN_PS)


@pytest.mark.parametrize("code", [-1, 128])
def test_start_phase_refuses_codes_outside_the_range(code):
    with pytest.raises(ValueError):
        schedule.start_phase_ps(code)


def test_unknown_bench_refused():
    with pytest.raises(KeyError):
        schedule.codes("nokit")


# -----------------------------------------------------------------------------
# Clocks of the phase decks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(schedule.CODES))
def test_clocks_start_balanced_where_each_code_crosses(bench):
    sources = pwl_sources(schedule.stimulus(bench))
    assert sorted(sources) == ["vcki_n", "vcki_p", "vckq_n", "vckq_p"]
    middle = -schedule.SWING_V / 2
    low, high = schedule.lead_band(schedule.codes(bench))
    for lead in [low, *map(schedule.start_phase_ps, schedule.codes(bench)), high]:
        legs = {name: leg(pairs, lead) for name, pairs in sources.items()}
        for times, levels in legs.values():
            assert numpy.all(numpy.diff(times) > 0)
            assert numpy.all(levels[times <= schedule.START_PS] == pytest.approx(middle))
        grid = numpy.arange(0.0, schedule.stop_ps(), 0.5)
        inphase = numpy.interp(grid, *legs["vcki_p"]) - numpy.interp(grid, *legs["vcki_n"])
        quadrature = numpy.interp(grid, *legs["vckq_p"]) - numpy.interp(grid, *legs["vckq_n"])
        # Leaving the balanced state is no crossing; the first lies a period after START_PS - lead.
        joined = grid > schedule.START_PS + schedule.CLOCK_EDGE_PS / 2
        first = rising_crossings(grid[joined], inphase[joined])[0]
        assert first - schedule.PERIOD_PS == pytest.approx(schedule.START_PS - lead, abs=0.01)
        assert (rising_crossings(grid[joined], quadrature[joined])[0] - first) % schedule.PERIOD_PS == pytest.approx(schedule.QUADRATURE_PS, abs=0.01)
        assert numpy.max(numpy.abs(inphase + quadrature)) <= 2 * schedule.SWING_V + 1e-9


@pytest.mark.parametrize("bench, code", [(bench, code) for bench in sorted(schedule.CODES) for code in schedule.codes(bench)])
@pytest.mark.parametrize("shift", [-schedule.LEAD_MARGIN_PS, 0.0, 17.3, schedule.LEAD_MARGIN_PS])
def test_joined_clock_matches_its_steady_waveform(bench, code, shift):
    lead = min(max(schedule.start_phase_ps(code) + shift, schedule.lead_band(schedule.codes(bench))[0]),
               schedule.lead_band(schedule.codes(bench))[1])
    sources = pwl_sources(schedule.stimulus(bench))
    grid = numpy.arange(schedule.START_PS + schedule.CLOCK_EDGE_PS / 2, schedule.stop_ps(), 0.5)
    frame = grid - schedule.START_PS + lead
    for name, delay in (("vcki_p", 0.0), ("vckq_p", schedule.QUADRATURE_PS)):
        steady = schedule.steady_points(delay, -schedule.PERIOD_PS, schedule.stop_ps() + lead + schedule.PERIOD_PS)
        expected = numpy.interp(frame, *zip(*steady))
        assert numpy.interp(grid, *leg(sources[name], lead)) == pytest.approx(expected, abs=1e-6)


# -----------------------------------------------------------------------------
# Code pins and control block
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 42, 64, 127])
def test_code_pins_follow_the_parameter(code):
    lines = [line for line in schedule.code_sources() if line.startswith("vcode")]
    assert len(lines) == schedule.BITS
    for bit, line in enumerate(lines):
        assert evaluate(line.split(None, 3)[3], code=code, vdd=1.2) == pytest.approx(1.2 * ((code >> bit) & 1))


def code_blocks(text):
    """{label: lines} of the control block, split at its comment lines."""
    block = text[text.index(".control"):text.index(".endc")].split("\n")
    found, label = {}, None
    for line in block:
        if line.startswith("* "):
            label = line[2:]
            found[label] = []
        elif label:
            found[label].append(line)
    return found


@pytest.mark.parametrize("bench", sorted(schedule.CODES))
def test_control_block_runs_each_code_twice_from_its_own_operating_point(bench):
    text = schedule.stimulus(bench)
    blocks = code_blocks(text)
    assert [label for label in blocks if label.startswith("code ")] == [f"code {code}" for code in schedule.codes(bench)]
    assert "optran 1 1 1 0 10u 0" in text[text.index(".control"):]
    for code in schedule.codes(bench):
        lines = blocks[f"code {code}"]
        assert lines[:3] == [f"alterparam code = {code}", f"alterparam lead = {schedule.start_phase_ps(code):.10g}", "reset"]
        assert lines.count("reset") == 2 and lines.count("option method=trap") == 2
        assert lines.index("alterparam lead = $&start") < lines.index("reset", 3) < lines.index("run")
        assert [line for line in lines if line.startswith("wrdata")] == [f"wrdata {schedule.wave_file(code)} {schedule.saved(bench)}"]
        assert lines[-1] == "destroy all"


@pytest.mark.parametrize("bench", sorted(schedule.CODES))
def test_sensitivity_runs_follow_the_codes_from_the_start_of_code_64(bench):
    text = schedule.stimulus(bench)
    lines = code_blocks(text)[f"sensitivity runs, code {schedule.SENSITIVITY_CODE} from the same start"]
    assert "set sensitivity_lead = $&start" in code_blocks(text)[f"code {schedule.SENSITIVITY_CODE}"]
    assert lines[:2] == [f"alterparam code = {schedule.SENSITIVITY_CODE}", "alterparam lead = $sensitivity_lead"]
    for node, current in schedule.SENSITIVITY_A.items():
        on = lines.index(f"alterparam sens_{node} = {current:g}")
        off = lines.index(f"alterparam sens_{node} = 0")
        assert lines.index("run", on) < lines.index(f"wrdata {schedule.sensitivity_file(node)} {schedule.saved(bench)}") < off
    assert all(f"sens_{node} = 0" in text.split("\n")[5] for node in ("vbn", "vbp", "vbd"))


def test_sensitivity_currents_are_positive_and_small():
    assert sorted(schedule.SENSITIVITY_A) == ["vbd", "vbn", "vbp"]
    assert all(0 < current <= 10e-6 for current in schedule.SENSITIVITY_A.values())


# -----------------------------------------------------------------------------
# First-pass arithmetic, run through a small reader of the control lines
# -----------------------------------------------------------------------------

def run_control(lines, **values):
    """Variables after control lines of let, if, else and end, run as Python."""
    program, depth = [], 0
    for line in lines:
        word = line.strip()
        if word.startswith("let "):
            program.append("    " * depth + word[4:])
        elif word.startswith("if "):
            program.append("    " * depth + word.replace(" = ", " == ") + ":")
            depth += 1
        elif word == "else":
            program.append("    " * (depth - 1) + "else:")
        elif word == "end":
            depth -= 1
        elif word.startswith("echo Error"):
            program.append("    " * depth + "errors.append(1)")
    scope = dict(abs=abs, max=max, min=min, errors=[], **values)
    exec("\n".join(program), {"__builtins__": {}}, scope)
    return scope


def run_first_pass(code, phases):
    """Variables after the first pass's arithmetic, from the three measured phases in ps; echoed errors too."""
    lines = schedule.first_pass(code, schedule.LOAD["chain"])
    arithmetic = lines[lines.index("let step_1 = phase_2 - phase_1"):]
    return run_control(arithmetic, phase_1=phases[0], phase_2=phases[1], phase_3=phases[2])


@pytest.mark.parametrize("ratio", [0.55, 0.8, 0.86])
@pytest.mark.parametrize("amplitude", [-3.0, 1.5])
def test_first_pass_finds_a_geometric_steady_phase(ratio, amplitude):
    steady = 262.4
    phases = [steady + amplitude * ratio ** period for period in (2, 3, 4)]
    scope = run_first_pass(32, phases)
    assert scope["ratio"] == pytest.approx(ratio)
    assert scope["steady"] == pytest.approx(steady)
    sensitivity = schedule.LEAD_SHARE * ratio ** 3
    assert scope["start"] == pytest.approx(schedule.start_phase_ps(32) + (steady - phases[2]) / sensitivity)
    assert not scope["errors"]


@pytest.mark.parametrize("phases", [[203.797, 203.912, 204.093], [205.0, 204.0, 204.5], [230.0, 230.0, 230.0]])
def test_first_pass_takes_the_load_ratio_without_a_geometric_decay(phases):
    scope = run_first_pass(0, phases)
    assert scope["ratio"] == schedule.LOAD_RATIO
    expected = phases[2] + (phases[2] - phases[1]) * schedule.LOAD_RATIO / (1 - schedule.LOAD_RATIO)
    assert scope["steady"] == pytest.approx(expected)


def test_first_pass_stops_a_start_outside_the_band():
    assert not run_first_pass(64, [301.0, 301.5, 301.8])["errors"]
    assert run_first_pass(64, [300.0, 320.0, 335.0])["errors"]


def test_first_pass_measures_after_each_cki_crossing():
    for code in (0, 64, 127):
        lines = schedule.first_pass(code, schedule.LOAD["core"])
        assert "let load = v(out_p) - v(out_n)" in lines
        windows = schedule.first_pass_windows(code)
        assert [period for period, _ in windows] == list(range(schedule.FIRST_PERIODS - 3, schedule.FIRST_PERIODS))
        stop = schedule.START_PS + schedule.FIRST_PERIODS * schedule.PERIOD_PS
        for rank, (period, crossing) in enumerate(windows, start=1):
            assert crossing == pytest.approx(schedule.START_PS - schedule.start_phase_ps(code) + period * schedule.PERIOD_PS)
            clock = [line for line in lines if line.startswith(f"meas tran clock_{rank} ")][0]
            load = [line for line in lines if line.startswith(f"meas tran load_{rank} ")][0]
            clock_from = float(clock.split("td=")[1].rstrip("p"))
            load_from = float(load.split("td=")[1].rstrip("p"))
            assert crossing - schedule.PERIOD_PS / 2 < clock_from < crossing < load_from
            # the load crosses 150 to 450 ps after cki, inside the pass
            assert load_from < crossing + 150.0 and crossing + 450.0 < stop


def test_committed_stimulus_is_fresh():
    assert schedule.main(["--check"]) == 0


def test_held_clock_waits_for_its_start():
    points = schedule.clock_points(0.0, 1e6 + 3000.0, 1e6, "high")
    assert all(level == 0.0 for time, level in points if time <= 1e6)
    assert points[2][0] > 1e6
    assert points[3][1] == -schedule.SWING_V


@pytest.mark.parametrize("bench", sorted(schedule.CODES))
def test_stimulus_runs_its_own_periods(bench):
    periods = schedule.run_periods(bench)
    assert f".param periods = {periods} " in schedule.stimulus(bench)
    # the first period and four settle blocks
    assert periods >= 1 + 4 * schedule.BLOCK_PERIODS
    assert periods <= schedule.CLOCK_PERIODS


# -----------------------------------------------------------------------------
# Reading pass
# -----------------------------------------------------------------------------

def run_stop_arithmetic(phases, nodes_decay=1, nodes_left=0.0):
    """Variables after the reading pass's stop rule, from eight load phases in ps."""
    values = {f"phase_{rank}": value for rank, value in enumerate(phases)}
    return run_control(schedule.stop_arithmetic(), nodes_decay=nodes_decay, nodes_left=nodes_left, **values)


def block_phases(means):
    return [value for mean in means for value in (mean - 0.01, mean + 0.01)]


@pytest.mark.parametrize("means", [
    [300.0, 300.6, 300.9, 301.05],              # readable decay, ratio 0.5
    [300.0, 300.3, 300.305, 300.308],           # quiet last steps
    [300.0, 300.2, 300.21, 300.215],            # a decay that falls quiet
    [300.0, 300.0, 300.1, 300.3],               # growing
    [300.0, 300.2, 300.1, 300.15],              # oscillating
    [300.0, 300.004, 300.007, 300.009],         # every step under the floor
    [300.0, 300.03, 300.045, 300.0625],         # a quiet step, then one inside the noise band
    [300.0, 300.03, 300.045, 300.09],           # a quiet step, then a larger one
])
def test_stop_rule_matches_the_settle_rule_of_phase(means):
    scope = run_stop_arithmetic(block_phases(means))
    expected = phase.geometric_remainder([value / LSB for value in means], schedule.STOP_FLOOR_LSB,
                                                schedule.STOP_RATIO)
    if expected is None:
        assert scope["bound"] == 1e3 and scope["settled"] == 0
    else:
        assert scope["bound"] == pytest.approx(expected)
        assert scope["settled"] == (1 if expected < schedule.STOP_LSB else 0)


def test_stop_rule_waits_for_the_bias_nodes():
    quiet = block_phases([300.0, 300.004, 300.007, 300.009])
    assert run_stop_arithmetic(quiet)["settled"] == 1
    assert run_stop_arithmetic(quiet, nodes_decay=0)["settled"] == 0
    assert run_stop_arithmetic(quiet, nodes_left=2.0)["settled"] == 0


@pytest.mark.parametrize("means", [
    [0.5, 0.5 + 40e-6, 0.5 + 60e-6, 0.5 + 70e-6],      # decaying
    [0.5, 0.5 + 1e-7, 0.5 + 2e-7, 0.5 + 2.5e-7],       # under the floor
    [0.5, 0.5 + 10e-6, 0.5 + 25e-6, 0.5 + 30e-6],      # rising first, as after the kick
    [0.5, 0.5 + 10e-6, 0.5 + 15e-6, 0.5 + 15.5e-6],    # falls quiet after a decay
    [0.5, 0.5 + 0.1e-6, 0.5 + 5e-6, 0.5 + 5.1e-6],     # a step after a quiet one
    [0.5, 0.5 + 10e-6, 0.5 + 5e-6, 0.5 + 7e-6],        # oscillating
    [0.5, 0.5 - 10e-6, 0.5 - 15e-6, 0.5 - 17e-6],      # decaying downward
    [0.5, 0.5 - 0.5e-6, 0.5 - 1.2e-6, 0.5 - 2e-6],     # slow growth from under the floor
])
def test_node_rule_matches_the_bias_rule_of_phase(means):
    steps = {f"node_{rank}": means[rank] - means[rank - 1] for rank in (1, 2, 3)}
    scope = run_control(schedule.node_decay_arithmetic(), nodes_decay=1, nodes_left=0, node_limit=1e-5, **steps)
    expected = phase.node_remainder_v(list(means))
    assert scope["nodes_decay"] == (0 if expected is None else 1)
    if expected is not None:
        assert scope["node_left"] == pytest.approx(expected, rel=1e-6)
        assert scope["nodes_left"] == pytest.approx(expected / 1e-5, rel=1e-6)


def test_node_rule_shares_the_floor_of_phase():
    assert schedule.STOP_NODE_V == phase.NODE_FLOOR_V
    assert schedule.STOP_NODE_RATIO == pytest.approx(phase.BIAS_BLOCK_RATIO)


def test_stop_rule_shares_the_load_ratio_of_phase():
    assert schedule.STOP_RATIO == pytest.approx(phase.LOAD_BLOCK_RATIO)
    assert schedule.STOP_FLOOR_LSB <= phase.SETTLE_FLOOR_LSB
    assert schedule.STOP_NOISE_BAND == phase.NOISE_BAND
    assert schedule.STOP_LSB < phase.SETTLE_LIMIT_LSB / 2


@pytest.mark.parametrize("bench", ["whole", "carry", "mismatch", "core"])
def test_reading_pauses_between_its_least_and_most_periods(bench):
    text = schedule.stimulus(bench)
    assert f".param periods = {schedule.MAX_PERIODS + 1} " in text
    assert text.count(f"let pause_at = ({schedule.START_PS:g} + {schedule.MIN_PERIODS} * ") == len(schedule.codes(bench))
    assert f"if settled = 0 and periods_done >= {schedule.MAX_PERIODS}" in text
    assert f"alterparam periods = {schedule.SENS_PERIODS}" in text


def test_chain_readings_watch_the_sampling_edge_too():
    loads = block_phases([300.0, 300.004, 300.007, 300.009])
    edges = block_phases([700.0, 700.6, 700.9, 701.05])
    program = schedule.bound_arithmetic() + schedule.edge_arithmetic() + schedule.decision_arithmetic()
    values = {f"phase_{rank}": value for rank, value in enumerate(loads)}
    scope = run_control(program, edge_list=edges, nodes_decay=1, nodes_left=0.0, **values)
    assert scope["bound"] == pytest.approx(phase.geometric_remainder([value / LSB for value in [700.0, 700.6, 700.9, 701.05]],
                                                                     schedule.STOP_FLOOR_LSB, schedule.STOP_RATIO))
    assert scope["settled"] == 0
    assert "edge_at" in schedule.stimulus("mismatch") and "edge_at" not in schedule.stimulus("core")
