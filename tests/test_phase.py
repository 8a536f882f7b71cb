# =============================================================================
# test_phase.py  phase extraction against waveforms of known answer
# =============================================================================

import io
import math
import shutil
from pathlib import Path

import numpy
import pytest

import phase
import schedule
import waves

CASES = Path(__file__).resolve().parent / "cases"
LSB = 200.0 / 128
OFFSET_PS = 431.7
BLOCK = schedule.BLOCK_PERIODS


def run(bench, folder, vdd="1.2", extra=()):
    out = io.StringIO()
    code = phase.main([bench, "--dir", str(folder), "--vdd", vdd, *extra], out)
    return code, out.getvalue()


def figures(text):
    found = {}
    for line in text.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found


def bowed(code):
    """An ideal step with a known bow of +0.8 LSB at mid-scale."""
    return OFFSET_PS + LSB * code + 0.8 * LSB * math.sin(math.pi * code / 127)


def straight(code):
    return OFFSET_PS + LSB * code


def code_phases(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("code ") and ": phase " in line:
            found[int(line.split()[1].rstrip(":"))] = float(line.split()[3])
    return found


def bowed_figures(bench, folder):
    """Figures of a run of bowed waveforms, once every phase is checked within 10 fs."""
    code, text = run(bench, folder)
    assert code == 0
    found = code_phases(text)
    assert sorted(found) == schedule.codes(bench)
    for number, value in found.items():
        assert value == pytest.approx(bowed(number), abs=0.01)
    found = figures(text)
    assert found["lsb_ps"] == [pytest.approx(LSB, abs=1e-4)]
    assert found["inl_lsb"] == [pytest.approx(0.8 * math.sin(math.pi * 64 / 127), abs=0.01)]
    assert found["settle_lsb"] == [pytest.approx(0.0, abs=0.002)]
    return found


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_delay_found_within_10_fs(tmp_path):
    waves.bench_waves(tmp_path, "whole", bowed, high_of=lambda code: 330.0)
    found = bowed_figures("whole", tmp_path)
    assert found["span_ps"] == [pytest.approx(127 * LSB, abs=0.01)]


def test_falling_edge_not_rising(tmp_path):
    # With a 330 ps high time a rising-edge reading would land 330 ps early.
    waves.bench_waves(tmp_path, "whole", lambda code: 250.0 + LSB * code, high_of=lambda code: 330.0)
    assert code_phases(run("whole", tmp_path)[1])[0] == pytest.approx(250.0, abs=0.01)


def test_sign_of_the_law_kept(tmp_path):
    waves.bench_waves(tmp_path, "whole", lambda code: 500.0 - LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["span_ps"] == [pytest.approx(-127 * LSB, abs=0.01)]
    assert found["lsb_ps"][0] < 0


def test_phase_measured_from_reference_not_to_it(tmp_path):
    # Against the reference a 100 ps phase is +100, never 800 - 100.
    waves.bench_waves(tmp_path, "mismatch", lambda code: 100.0 + LSB * code)
    assert code_phases(run("mismatch", tmp_path)[1])[0] == pytest.approx(100.0, abs=0.01)


def test_double_step_found(tmp_path):
    waves.bench_waves(tmp_path, "whole", lambda code: OFFSET_PS + 2 * LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["lsb_ps"] == [pytest.approx(2 * LSB, abs=1e-4)]
    assert found["span_ps"] == [pytest.approx(254 * LSB, abs=0.01)]


def test_carry_dnl(tmp_path):
    # Code 64 is 0.4 LSB late and code 16 is 0.3 LSB early.
    shift = {64: 0.4 * LSB, 16: -0.3 * LSB}
    waves.bench_waves(tmp_path, "carry", lambda code: straight(code) + shift.get(code, 0.0))
    found = figures(run("carry", tmp_path)[1])
    assert found["dnl_64"] == [pytest.approx(0.4, abs=0.01)]
    assert found["dnl_16"] == [pytest.approx(-0.3, abs=0.01)]
    assert found["dnl_8"] == [pytest.approx(0.0, abs=0.01)]
    assert found["dnl_1"] == [pytest.approx(0.0, abs=0.01)]


def test_mismatch_prints_its_carry_alone(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", lambda code: straight(code) + (0.6 * LSB if code == 63 else 0.0))
    found = figures(run("mismatch", tmp_path)[1])
    assert found["dnl_64"] == [pytest.approx(-0.6, abs=0.01)]
    assert "dnl_1" not in found


def test_phase_across_the_period_boundary(tmp_path):
    # Code 0 near 790 ps and code 127 past 800 ps: the span must not fold.
    waves.bench_waves(tmp_path, "whole", lambda code: 790.0 + LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["span_ps"] == [pytest.approx(127 * LSB, abs=0.01)]
    assert found["inl_lsb"] == [pytest.approx(0.0, abs=0.01)]


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_worst_inl_in_both_orders(tmp_path, signs):
    bend = {32: signs[0] * 1.1, 96: signs[1] * 1.7}
    waves.bench_waves(tmp_path, "whole", lambda code: OFFSET_PS + LSB * (code + bend.get(code, 0.0)))
    assert figures(run("whole", tmp_path)[1])["inl_lsb"] == [pytest.approx(1.7, abs=0.01)]


# -----------------------------------------------------------------------------
# Settle check
# -----------------------------------------------------------------------------

def geometric(amplitude_ps, ratio):
    return lambda code, period: amplitude_ps * ratio ** period


def left_after_last_block(amplitude_ps, ratio, code=0):
    """Distance of the last block mean from the final phase, in LSB."""
    last = waves.read_periods(code)[-BLOCK:]
    return abs(numpy.mean([amplitude_ps * ratio ** period for period in last])) / LSB


@pytest.mark.parametrize("ratio", [0.8, 0.9])
def test_known_remainder_found_within_10_percent(tmp_path, ratio):
    amplitude = 0.05 / left_after_last_block(1.0, ratio)
    waves.bench_waves(tmp_path, "mismatch", straight, decay=geometric(amplitude, ratio))
    known = left_after_last_block(amplitude, ratio)
    assert known == pytest.approx(0.05)
    found = figures(run("mismatch", tmp_path)[1])
    assert found["settle_lsb"] == [pytest.approx(known, rel=0.1)]
    assert "dnl_64" in found


def test_decay_that_has_not_settled_fails(tmp_path):
    # Left with 0.4 LSB: the figure is printed, above the 0.1 LSB limit, and nothing else.
    amplitude = 0.4 / left_after_last_block(1.0, 0.9)
    waves.bench_waves(tmp_path, "mismatch", straight, decay=geometric(amplitude, 0.9))
    code, text = run("mismatch", tmp_path)
    found = figures(text)
    assert found["settle_lsb"] == [pytest.approx(0.4, rel=0.1)]
    for name in ("dnl_64", "duty_pct", "lsb_ps", "span_ps", "inl_lsb", "supply_mw"):
        assert name not in found
    assert "dnl_64 not given: code 0 has not settled" in text


@pytest.mark.parametrize("decay", [
    lambda code, period: -0.3 * period,                                # drift, no decay
    lambda code, period: 1.0 * math.cos(math.pi * period / BLOCK) if code == 64 else 0.0,  # ringing
    lambda code, period: 0.02 * 1.2 ** period,                          # growth
], ids=["drift", "ringing", "growth"])
def test_unsettled_codes_give_no_figures(tmp_path, decay):
    waves.bench_waves(tmp_path, "mismatch", straight, decay=decay)
    text = run("mismatch", tmp_path)[1]
    assert "settle_lsb not given" in text
    assert "not settled" in text
    assert "dnl_64" not in figures(text)


def lsb(values):
    return [value * LSB for value in values]


def test_remainder_of_a_quiet_code_is_bounded_by_the_slowest_mode():
    # steps of 0.001 and 0.0005 LSB, read as a decay of 0.9 a block
    assert phase.remainder_lsb(lsb([0.3, 0.0, 0.001, 0.0015])) == pytest.approx(0.009, abs=1e-9)


def test_remainder_of_a_code_that_falls_quiet_keeps_its_decay():
    # steps 0.4, 0.2 and 0.001 LSB: the rest of the 0.5 decay after the 0.2 step
    assert phase.remainder_lsb(lsb([0.0, 0.4, 0.6, 0.601])) == pytest.approx(0.2 * 0.25 / 0.5)
    # the same with a last step of the other sign
    assert phase.remainder_lsb(lsb([0.0, 0.4, 0.6, 0.599])) == pytest.approx(0.2 * 0.25 / 0.5)
    # a quiet last step after steps that grew is no decay
    assert phase.remainder_lsb(lsb([0.0, 0.2, 0.6, 0.601])) is None
    # nor after an oscillation
    assert phase.remainder_lsb(lsb([0.0, 0.4, 0.2, 0.201])) is None


def test_remainder_after_a_still_block_must_not_pass():
    # A step under the floor and a larger one after it is a start, not a decay.
    assert phase.remainder_lsb(lsb([0.0, 0.0, 0.0, 0.05])) is None
    assert phase.remainder_lsb(lsb([0.0, 0.5, 0.5005, 0.52])) is None


@pytest.mark.parametrize("means, expected", [
    ([-0.8, 0.0, 0.4, 0.6], 0.2),                 # q = 0.5, the rest is 0.2
    ([1.4, 0.6, 0.2, 0.0], 0.2),                  # the same from above
    ([-3.0, 0.0, 0.9, 1.17], 0.27 * 0.3 / 0.7),
])
def test_remainder_of_known_series(means, expected):
    assert phase.remainder_lsb(lsb(means)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("means", [[-0.2, 0.0, 0.2, 0.4], [0.0, 0.1, 0.2, 0.5], [0.0, 0.3, 0.2, 0.1],
                                   [0.0, 0.2, 0.1, 0.15]])
def test_remainder_without_decay_is_none(means):
    assert phase.remainder_lsb(lsb(means)) is None


def test_two_modes_that_stall_one_block_must_not_pass():
    # The last three means alone give q = 0.1 and 0.01 LSB; the block before shows q = 0.9.
    assert phase.remainder_lsb(lsb([0.0, 1.0, 1.9, 1.99])) == pytest.approx(0.09 * 0.9 / 0.1)


@pytest.mark.parametrize("count", [3, 5])
def test_remainder_wants_four_means(count):
    with pytest.raises(ValueError):
        phase.remainder_lsb([0.0] * count)


@pytest.mark.parametrize("late_code", [0, 127])
def test_worst_code_sets_settle_lsb_in_both_orders(tmp_path, late_code):
    # The late code is left with 0.06 LSB, the others with 0.02 LSB.
    def decay(code, period):
        return (0.06 if code == late_code else 0.02) / left_after_last_block(1.0, 0.9, code) * 0.9 ** period
    waves.bench_waves(tmp_path, "mismatch", straight, decay=decay)
    assert figures(run("mismatch", tmp_path)[1])["settle_lsb"] == [pytest.approx(0.06, rel=0.1)]


# -----------------------------------------------------------------------------
# Edges, duty and supply
# -----------------------------------------------------------------------------

def test_edges_duty_and_power(tmp_path):
    # A 50 ps 0-100% ramp is 30 ps from 20% to 80%; 330 of 800 ps high.
    waves.bench_waves(tmp_path, "mismatch", straight, high_ps=330.0, edge_ps=50.0, supply_a=-2.5e-3)
    found = figures(run("mismatch", tmp_path)[1])
    assert found["rise_ps"] == [pytest.approx(30.0, abs=0.05)] * 4
    assert found["fall_ps"] == [pytest.approx(30.0, abs=0.05)] * 4
    assert found["duty_pct"] == [pytest.approx(100 * 330 / 800, abs=0.01)] * 4
    assert found["supply_mw"] == [pytest.approx(3.0, abs=1e-6)]


@pytest.mark.parametrize("slow_code", [0, 127])
def test_each_code_reports_its_own_edge(tmp_path, slow_code):
    # One slow code, first or last: its own figure shows it, the others don't.
    waves.bench_waves(tmp_path, "mismatch", straight, edge_of=lambda code: 80.0 if code == slow_code else 40.0)
    found = figures(run("mismatch", tmp_path)[1])
    for code, rise in zip(schedule.codes("mismatch"), found["rise_ps"]):
        assert rise == pytest.approx(48.0 if code == slow_code else 24.0, abs=0.05)


@pytest.mark.parametrize("hungry_code", [0, 127])
def test_supply_is_the_worst_code_in_both_orders(tmp_path, hungry_code):
    for code in schedule.codes("mismatch"):
        waves.code_run(tmp_path / schedule.wave_file(code), code, lambda period, code=code: straight(code),
                       supply_a=-3e-3 if code == hungry_code else -2e-3)
    assert figures(run("mismatch", tmp_path)[1])["supply_mw"] == [pytest.approx(3.6, abs=1e-6)]


def test_power_sign_follows_the_source(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight, supply_a=+1e-3)
    assert figures(run("mismatch", tmp_path)[1])["supply_mw"] == [pytest.approx(-1.2, abs=1e-6)]


def test_stuck_output_gives_no_figures(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    path = tmp_path / schedule.wave_file(64)
    data = phase.read_waves(path)
    positive, negative = waves.code_reference(data.time_ps, 64)
    waves.write(path, data.time_ps, numpy.full_like(data.time_ps, 0.6 * 1.2), positive, negative, data.supply)
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "code 64: ckout falls 0 times" in text
    found = figures(text)
    for name in ("dnl_64", "settle_lsb", "inl_lsb", "supply_mw"):
        assert name not in found
    assert len(found["duty_pct"]) == 3


def test_output_that_stops_early_gives_no_reading(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    path = tmp_path / schedule.wave_file(127)
    data = phase.read_waves(path)
    ckout = numpy.where(data.time_ps > data.time_ps[-1] - 3 * schedule.PERIOD_PS, 0.0, data.ckout)
    waves.write(path, data.time_ps, ckout, *waves.code_reference(data.time_ps, 127), data.supply)
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "code 127: ckout stops toggling" in text or "code 127: ckout does not fall once a period" in text
    assert "dnl_64" not in figures(text)


# -----------------------------------------------------------------------------
# Accuracy against a reference run
# -----------------------------------------------------------------------------

def test_difference_from_a_reference(tmp_path):
    (tmp_path / "reference").mkdir()
    (tmp_path / "candidate").mkdir()
    waves.bench_waves(tmp_path / "reference", "mismatch", straight)
    waves.bench_waves(tmp_path / "candidate", "mismatch", lambda code: straight(code) + (0.1 if code == 63 else -0.02))
    # One early period off by 0.5 ps shows as a single period, not in the reading.
    path = tmp_path / "candidate" / schedule.wave_file(0)
    data = phase.read_waves(path)
    early = (data.time_ps > 1000.0) & (data.time_ps < 1600.0)
    ckout = numpy.where(early, numpy.interp(data.time_ps - 0.5, data.time_ps, data.ckout), data.ckout)
    waves.write(path, data.time_ps, ckout, *waves.code_reference(data.time_ps, 0), data.supply)
    shutil.copy(CASES / "rusage.log", tmp_path / "candidate" / "run.log")
    code, text = run("mismatch", tmp_path / "candidate", extra=["--reference", str(tmp_path / "reference")])
    assert code == 0
    assert "worst difference 0.0640 LSB at code 63 (single periods 0.3072 LSB)" in text
    # 4 runs of the default length, and 8 CPU s in all
    assert f"rate {round(8.0 / (4 * schedule.stop_ps() / 1e3), 3)} CPU s" in text


@pytest.mark.parametrize("off_code", [0, 127])
def test_worst_difference_in_both_orders(tmp_path, off_code):
    (tmp_path / "reference").mkdir()
    (tmp_path / "candidate").mkdir()
    waves.bench_waves(tmp_path / "reference", "mismatch", straight)
    waves.bench_waves(tmp_path / "candidate", "mismatch", lambda code: straight(code) + (0.2 if code == off_code else 0.05))
    text = run("mismatch", tmp_path / "candidate", extra=["--reference", str(tmp_path / "reference")])[1]
    assert f"worst difference 0.1280 LSB at code {off_code}" in text
    assert "rate None" in text


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def startup_waves(path, tau_ns, offset_ps, duty_pct=50.0, toggles_still=False):
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    time_ps = numpy.concatenate([numpy.arange(0.0, clock - 60e3, 1000.0),
                                 numpy.arange(clock - 60e3, clock + schedule.STARTUP_RUN_NS * 1e3, waves.STEP_PS)])
    periods = numpy.arange(clock // schedule.PERIOD_PS + 1, (clock + schedule.STARTUP_RUN_NS * 1e3) // schedule.PERIOD_PS)
    falls = [period * schedule.PERIOD_PS + 300.0 + offset_ps * math.exp(-(period * schedule.PERIOD_PS - clock) / (tau_ns * 1e3))
             for period in periods]
    ckout = waves.clock_out(time_ps, falls, duty_pct / 100 * schedule.PERIOD_PS, 30.0)
    if toggles_still:
        ckout = numpy.where((time_ps > clock - 25e3) & (time_ps < clock - 15e3), waves.VDD, ckout)
    ckout = numpy.where(time_ps < clock, numpy.maximum(ckout, 0.3), ckout)
    positive, negative = waves.reference(time_ps, clock, "high")
    supply = numpy.where(time_ps < clock, -1.5e-3, -2e-3)
    waves.write(path / phase.WAVE_FILE, time_ps, ckout, positive, negative, supply)


def first_settled_edge_ns(tau_ns, offset_ps):
    """The first edge within 0.5 LSB of the final phase, the mean of the last four periods."""
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    periods = numpy.arange(clock // schedule.PERIOD_PS + 1, (clock + schedule.STARTUP_RUN_NS * 1e3) // schedule.PERIOD_PS)
    offsets = offset_ps * numpy.exp(-(periods * schedule.PERIOD_PS - clock) / (tau_ns * 1e3))
    final = numpy.mean(offsets[-4:])
    first = numpy.nonzero(numpy.abs(offsets - final) <= 0.5 * LSB)[0][0]
    return (periods[first] * schedule.PERIOD_PS + 300.0 + offsets[first] - clock) / 1e3


def test_startup_settling_time(tmp_path):
    # 10 ps decaying with 20 ns reaches 0.5 LSB after 20 ln(10 / 0.78125) = 51.0 ns.
    startup_waves(tmp_path, 20.0, 10.0)
    code, text = run("startup", tmp_path)
    assert code == 0
    found = figures(text)
    assert found["settle_ns"][0] == pytest.approx(first_settled_edge_ns(20.0, 10.0), abs=0.001)
    assert found["settle_ns"][0] == pytest.approx(51.0, abs=1.2)
    assert found["still_ua"][0] == pytest.approx(1500.0, rel=1e-6)
    assert found["still_ckout_v"][0] == pytest.approx(0.3, abs=1e-6)
    assert found["still_toggles"][0] == 0


def test_startup_scales_with_the_decay(tmp_path):
    startup_waves(tmp_path, 40.0, 10.0)
    found = figures(run("startup", tmp_path)[1])
    assert found["settle_ns"][0] == pytest.approx(first_settled_edge_ns(40.0, 10.0), abs=0.001)


def test_startup_duty_outside_never_settles(tmp_path):
    startup_waves(tmp_path, 20.0, 10.0, duty_pct=45.0)
    code, text = run("startup", tmp_path)
    assert code == 0
    assert "did not settle" in text
    assert math.isnan(figures(text)["settle_ns"][0])


def test_startup_counts_still_toggles(tmp_path):
    startup_waves(tmp_path, 20.0, 10.0, toggles_still=True)
    assert figures(run("startup", tmp_path)[1])["still_toggles"][0] == 2


def test_startup_still_state_ignores_the_supply_ramp(tmp_path):
    # An edge 40 ns before the clocks lies before the still window.
    startup_waves(tmp_path, 20.0, 10.0)
    data = phase.read_waves(tmp_path / phase.WAVE_FILE)
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    ckout = numpy.where(data.time_ps < clock - 40e3, 0.0, data.ckout)
    positive, negative = waves.reference(data.time_ps, clock, "high")
    waves.write(tmp_path / phase.WAVE_FILE, data.time_ps, ckout, positive, negative, data.supply)
    assert figures(run("startup", tmp_path)[1])["still_toggles"][0] == 0


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight, codes=[0, 63, 127])
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "code 64:" in text and "no such waveform file" in text
    assert "dnl_64" not in figures(text)


def test_empty_folder_gives_no_figure(tmp_path):
    code, text = run("whole", tmp_path)
    assert code == 1
    assert figures(text) == {}


@pytest.mark.parametrize("case, words", [
    ("garbled_row.dat", "not a row of numbers"),
    ("wrong_header.dat", "header is"),
    ("cut_row.dat", "expected 5 finite numbers"),
    ("time_backwards.dat", "time does not increase"),
])
def test_garbled_file_fails(tmp_path, case, words):
    waves.bench_waves(tmp_path, "mismatch", straight)
    shutil.copy(CASES / case, tmp_path / schedule.wave_file(63))
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert words in text
    assert "dnl_64" not in figures(text)


@pytest.mark.parametrize("vdd", [None, "abc", "12"])
def test_supply_must_be_given(tmp_path, vdd, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    waves.bench_waves(tmp_path, "mismatch", straight)
    out = io.StringIO()
    argv = ["mismatch", "--dir", str(tmp_path)] + (["--vdd", vdd] if vdd else [])
    assert phase.main(argv, out) == 2


def test_startup_missing_file_fails(tmp_path, capsys):
    assert run("startup", tmp_path)[0] == 2
    assert "no such waveform file" in capsys.readouterr().err



# -----------------------------------------------------------------------------
# Core bench
# -----------------------------------------------------------------------------

def run_core(folder):
    return run("core", folder)


def test_core_reads_the_rising_zero_crossing(tmp_path):
    waves.core_waves(tmp_path, bowed)
    found = bowed_figures("core", tmp_path)
    for name in ("rise_ps", "fall_ps", "duty_pct"):
        assert name not in found


def test_core_keeps_the_sign_of_the_difference(tmp_path):
    # Swapped legs turn the rising crossing into the falling one, 330 ps later.
    waves.core_waves(tmp_path, bowed, swapped=True)
    found = code_phases(run_core(tmp_path)[1])
    for number, value in found.items():
        expected = bowed(number) + 330.0
        assert phase.wrap_near(value, expected) == pytest.approx(expected, abs=0.01)


def test_core_inl_is_in_lsb_of_its_own_run(tmp_path):
    # Twice the step and twice the bow in ps: the same INL in LSB, twice the LSB.
    waves.core_waves(tmp_path, lambda code: OFFSET_PS + 2 * (bowed(code) - OFFSET_PS))
    found = figures(run_core(tmp_path)[1])
    assert found["lsb_ps"] == [pytest.approx(2 * LSB, abs=1e-4)]
    assert found["inl_lsb"] == [pytest.approx(0.8 * math.sin(math.pi * 64 / 127), abs=0.01)]


@pytest.mark.parametrize("worst", [32, 96])
def test_core_worst_inl_in_both_orders(tmp_path, worst):
    bend = {32: 1.1, 96: -1.1}
    bend[worst] *= 2
    waves.core_waves(tmp_path, lambda code: OFFSET_PS + LSB * (code + bend.get(code, 0.0)))
    assert figures(run_core(tmp_path)[1])["inl_lsb"] == [pytest.approx(2.2, abs=0.01)]


def test_core_unsettled_code_gives_no_inl(tmp_path):
    amplitude = 0.4 / left_after_last_block(1.0, 0.9)
    waves.core_waves(tmp_path, straight, decay=lambda code, period: amplitude * 0.9 ** period if code == 64 else 0.0)
    code, text = run_core(tmp_path)
    found = figures(text)
    assert found["settle_lsb"] == [pytest.approx(0.4, rel=0.1)]
    assert "inl_lsb" not in found
    assert "inl_lsb not given: code 64 has not settled" in text


def test_core_refuses_a_ckout_file(tmp_path):
    waves.core_waves(tmp_path, straight)
    waves.bench_waves(tmp_path, "whole", straight, codes=[64])
    code, text = run_core(tmp_path)
    assert code == 1
    assert "code 64:" in text and "header is" in text
    assert "inl_lsb" not in figures(text)


@pytest.mark.parametrize("line, words", [
    ("0.1e-9 0.9 0.9 abc 1.0 -2e-3", "not a row of numbers"),
    ("0.1e-9 0.9 0.9 1.0 -2e-3", "expected 6 finite numbers"),
])
def test_core_garbled_file_fails(tmp_path, line, words):
    waves.core_waves(tmp_path, straight)
    path = tmp_path / schedule.wave_file(127)
    rows = path.read_text().split("\n")
    rows.insert(50, line)
    path.write_text("\n".join(rows))
    code, text = run_core(tmp_path)
    assert code == 1
    assert words in text
    assert "inl_lsb" not in figures(text)


def test_core_flat_difference_gives_no_reading(tmp_path):
    waves.core_waves(tmp_path, straight)
    path = tmp_path / schedule.wave_file(0)
    data = phase.read_waves(path, phase.CORE_COLUMNS)
    level = numpy.full_like(data.time_ps, 0.9)
    waves.write_core(path, data.time_ps, level + 0.01, level, *waves.code_reference(data.time_ps, 0), data.supply)
    code, text = run_core(tmp_path)
    assert code == 1
    assert "code 0: out_p - out_n rises through zero 0 times" in text
    assert "inl_lsb" not in figures(text)
