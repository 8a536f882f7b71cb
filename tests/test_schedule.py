# =============================================================================
# test_schedule.py  code windows and stimulus of the phase decks
# =============================================================================

import pytest

import schedule


@pytest.mark.parametrize("bench", sorted(schedule.SEQUENCES))
def test_code_steps_where_the_waveforms_meet(bench):
    # 100 ps (mod 400 ps) after a rising zero crossing of cki
    for window in schedule.windows(bench)[1:]:
        assert window.start_ps % 400.0 == pytest.approx(schedule.CODE_STEP_PS)


@pytest.mark.parametrize("bench", sorted(schedule.SEQUENCES))
def test_windows_measure_whole_periods_after_settling(bench):
    for window in schedule.windows(bench):
        assert window.measured_from_ps - window.start_ps >= schedule.SETTLE_PERIODS * schedule.PERIOD_PS
        assert (window.end_ps - window.measured_from_ps) / schedule.PERIOD_PS == schedule.MEASURED_PERIODS


@pytest.mark.parametrize("bench", sorted(schedule.SEQUENCES))
def test_one_code_read_from_both_sides(bench):
    codes = schedule.SEQUENCES[bench]
    twice = [code for code in set(codes) if codes.count(code) == 2]
    assert len(twice) == 1
    first, second = [index for index, code in enumerate(codes) if code == twice[0]]
    assert first > 0
    assert (codes[first - 1] - twice[0]) * (codes[second - 1] - twice[0]) < 0


def test_code_pins_follow_the_windows():
    for bit in range(schedule.BITS):
        points = schedule.code_points("carry", bit, levels=(0, 1))
        for window in schedule.windows("carry"):
            middle = (window.start_ps + window.end_ps) / 2
            level = [level for time, level in points if time <= middle][-1]
            assert level == (window.code >> bit) & 1


def rising_edges(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level == 0.0 and before == -schedule.SWING_V]


def test_clock_starts_balanced_and_lags_by_a_quarter():
    start = schedule.BALANCED_START_PS
    inphase = schedule.clock_points(0.0, 3000.0, start)
    quadrature = schedule.clock_points(schedule.QUADRATURE_PS, 3000.0, start)
    middle = -schedule.SWING_V / 2
    assert [level for time, level in inphase if time <= start - schedule.CLOCK_EDGE_PS / 4] == [middle, middle]
    assert [level for time, level in quadrature if time <= start] == [middle, middle]
    assert rising_edges(quadrature)[0] - rising_edges(inphase)[0] == pytest.approx(schedule.QUADRATURE_PS)
    assert rising_edges(inphase)[0] % schedule.PERIOD_PS == pytest.approx(schedule.CLOCK_EDGE_PS / 2)


def test_held_clock_waits_for_its_start():
    points = schedule.clock_points(0.0, 1e6 + 3000.0, 1e6, "high")
    assert all(level == 0.0 for time, level in points if time <= 1e6)
    assert points[2][0] > 1e6
    assert points[3][1] == -schedule.SWING_V


def test_committed_stimulus_is_fresh():
    assert schedule.main(["--check"]) == 0


def test_unknown_bench_refused():
    with pytest.raises(KeyError):
        schedule.windows("nokit")
