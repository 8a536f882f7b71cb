# =============================================================================
# test_schedule.py  code runs and stimulus of the phase decks
# =============================================================================

import math
import re

import numpy
import pytest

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

def test_start_phase_is_the_ideal_law_and_its_shift():
    for code, shift in schedule.START_SHIFT_PS.items():
        assert schedule.start_phase_ps(code) == pytest.approx(200.0 + code * LSB + shift)
    assert schedule.start_phase_ps(64) - schedule.start_phase_ps(0) == pytest.approx(100.0 + 0.1 - 1.2)


def test_start_shift_interpolates_between_listed_codes():
    assert schedule.start_shift_ps(12) == pytest.approx((6.4 + 5.5) / 2)
    assert schedule.start_shift_ps(104) == pytest.approx((-9.0 - 15.2) / 2)
    assert schedule.start_shift_ps(127) == pytest.approx(-10.3)


def test_start_shift_covers_every_code():
    assert min(schedule.START_SHIFT_PS) == 0 and max(schedule.START_SHIFT_PS) == 127
    assert all(abs(schedule.start_shift_ps(code)) < schedule.QUADRATURE_PS / 4 for code in range(128))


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
    for code in schedule.codes(bench):
        lead = schedule.start_phase_ps(code)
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
        assert rising_crossings(grid[joined], quadrature[joined])[0] - first == pytest.approx(schedule.QUADRATURE_PS, abs=0.01)
        assert numpy.max(numpy.abs(inphase + quadrature)) <= 2 * schedule.SWING_V + 1e-9


@pytest.mark.parametrize("bench, code", [(bench, code) for bench in sorted(schedule.CODES) for code in schedule.codes(bench)])
def test_joined_clock_matches_its_steady_waveform(bench, code):
    lead = schedule.start_phase_ps(code)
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


@pytest.mark.parametrize("bench", sorted(schedule.CODES))
def test_control_block_runs_each_code_from_its_own_operating_point(bench):
    text = schedule.stimulus(bench)
    block = text[text.index(".control"):text.index(".endc")]
    runs = re.findall(r"alterparam code = (\d+)\nalterparam lead = (\S+)\nreset\noption method=(\w+)\nrun\n(?:.*\n)*?wrdata (\S+) ", block)
    assert [int(code) for code, _, _, _ in runs] == schedule.codes(bench)
    for code, lead, method, wave in runs:
        assert float(lead) == schedule.start_phase_ps(int(code))
        assert method == "trap"
        assert wave == schedule.wave_file(int(code))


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
    # the first period and four settle blocks, with one more fall to spare
    assert periods >= 2 + 4 * schedule.BLOCK_PERIODS
    assert periods <= schedule.CLOCK_PERIODS
