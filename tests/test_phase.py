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


def rewrite(path, layout=phase.CHAIN, **signals):
    """Rewrite a waveform file with some signals replaced, each by a function of the time in ps and the old values."""
    columns = phase.read_columns(path, ["time", *layout.values()])
    time_ps = columns["time"] * 1e12
    values = {name: columns[layout[name]] for name in layout}
    values.update({name: change(time_ps, values[name]) for name, change in signals.items()})
    waves.write(path, layout, time_ps, values)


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


def test_remainder_of_a_quiet_code_is_bounded_by_the_load():
    # steps of 0.001 and 0.0005 LSB, read as the load decaying at 0.86 a period
    block = 0.86 ** BLOCK
    assert phase.remainder_lsb(lsb([0.3, 0.0, 0.001, 0.0015])) == pytest.approx(0.001 * block / (1 - block), rel=1e-9)


def test_quiet_steps_pass_and_stay_monotonic():
    # Steps decaying at the load's own block ratio, the last two under the floor, then the same series
    # five times larger, read with its measured ratio: the larger error must give the larger bound.
    block = 0.86 ** BLOCK
    steps = [0.012, 0.012 * block, 0.012 * block * block]
    means = numpy.cumsum([0.0, *steps])
    quiet = phase.remainder_lsb(lsb(means))
    assert quiet == pytest.approx(steps[1] * block / (1 - block), rel=1e-6)
    assert phase.remainder_lsb(lsb(5 * means)) > quiet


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
    # A step under the floor and one well above it after it is a start, not a decay.
    assert phase.remainder_lsb(lsb([0.0, 0.0, 0.0, 0.05])) is None
    assert phase.remainder_lsb(lsb([0.0, 0.5, 0.5005, 0.53])) is None


def test_quiet_step_then_one_inside_the_noise_band_reads_as_quiet():
    block = 0.86 ** BLOCK
    assert phase.remainder_lsb(lsb([0.0, 0.5, 0.5005, 0.5195])) == pytest.approx(0.019 * block / (1 - block), rel=1e-6)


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
    waves.bench_waves(tmp_path, "mismatch", straight, codes=[])
    assert figures(run("mismatch", tmp_path)[1])["supply_mw"] == [pytest.approx(3.6, abs=1e-6)]


def test_power_sign_follows_the_source(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight, supply_a=+1e-3)
    assert figures(run("mismatch", tmp_path)[1])["supply_mw"] == [pytest.approx(-1.2, abs=1e-6)]


def test_stuck_output_gives_no_figures(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    rewrite(tmp_path / schedule.wave_file(63), ckout=lambda time, ckout: numpy.full_like(time, 0.6 * 1.2))
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "code 63: ckout falls 0 times" in text
    found = figures(text)
    for name in ("dnl_64", "settle_lsb", "inl_lsb", "supply_mw"):
        assert name not in found
    assert len(found["duty_pct"]) == 3


def test_output_that_stops_early_gives_no_reading(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    rewrite(tmp_path / schedule.wave_file(127),
            ckout=lambda time, ckout: numpy.where(time > time[-1] - 3 * schedule.PERIOD_PS, 0.0, ckout))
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
    def late(time, ckout):
        early = (time > 1000.0) & (time < 1600.0)
        return numpy.where(early, numpy.interp(time - 0.5, time, ckout), ckout)
    rewrite(tmp_path / "candidate" / schedule.wave_file(0), ckout=late)
    shutil.copy(CASES / "rusage.log", tmp_path / "candidate" / "run.log")
    code, text = run("mismatch", tmp_path / "candidate", extra=["--reference", str(tmp_path / "reference")])
    assert code == 0
    assert "worst difference 0.0640 LSB at code 63 (single periods 0.3072 LSB)" in text
    # 4 code runs of the synthetic length, 3 sensitivity runs of their own, and 8 CPU s in all
    simulated = 4 * schedule.stop_ps(waves.RUN_PERIODS) + 3 * schedule.stop_ps(schedule.SENS_PERIODS)
    assert f"rate {round(8.0 / (simulated / 1e3), 3)} CPU s" in text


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

def startup_files(folder, tau_ns=20.0, offset_ps=10.0, duty_pct=50.0, ramp=None, clocked=None):
    waves.ramp_run(folder / phase.RAMP_FILE, **(ramp or {}))
    waves.clocked_run(folder / phase.WAVE_FILE, tau_ns, offset_ps, duty_pct, **(clocked or {}))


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
    startup_files(tmp_path)
    code, text = run("startup", tmp_path)
    assert code == 0
    found = figures(text)
    assert found["settle_ns"][0] == pytest.approx(first_settled_edge_ns(20.0, 10.0), abs=0.001)
    assert found["settle_ns"][0] == pytest.approx(51.0, abs=1.2)


def test_startup_scales_with_the_decay(tmp_path):
    startup_files(tmp_path, tau_ns=40.0)
    found = figures(run("startup", tmp_path)[1])
    assert found["settle_ns"][0] == pytest.approx(first_settled_edge_ns(40.0, 10.0), abs=0.001)


def test_startup_duty_outside_never_settles(tmp_path):
    startup_files(tmp_path, duty_pct=45.0)
    code, text = run("startup", tmp_path)
    assert code == 0
    assert "settle_ns not given: the output did not settle" in text
    assert "settle_ns" not in figures(text)


def test_still_figures_come_from_the_end_of_the_ramp(tmp_path):
    # The clocked file holds 1.5 mA and 0.02 V as well, within its match, so 1.49 mA must come from ramp.dat.
    startup_files(tmp_path, ramp={"still_a": -1.49e-3, "still_v": 0.021})
    found = figures(run("startup", tmp_path)[1])
    assert found["still_ua"] == [pytest.approx(1490.0, rel=1e-6)]
    assert found["still_ckout_v"] == [pytest.approx(0.021, abs=1e-6)]
    assert found["still_toggles"] == [0]


@pytest.mark.parametrize("rest", ["low", "high"])
def test_ramp_excursion_from_its_rest_rail(tmp_path, rest):
    # 0.15 V off the rail at mid-ramp; against the wrong rail it would read about half of vdd or more.
    startup_files(tmp_path, ramp={"rest": rest, "excursion_v": 0.15},
                  clocked={"still_v": 0.02 if rest == "low" else 1.18})
    code, text = run("startup", tmp_path)
    assert code == 0
    found = figures(text)
    assert found["ramp_excursion_v"] == [pytest.approx(0.15 + 0.02 * 0.5, abs=0.002)]
    assert found["still_ckout_v"] == [pytest.approx(0.02 if rest == "low" else 1.18, abs=1e-6)]


def test_still_toggles_counted_after_the_ramp_only(tmp_path):
    # One pulse during the ramp, one after it: two crossings of vdd/2 count, the ramp's are excursion.
    ramp_ps = schedule.STARTUP_RAMP_NS * 1e3
    startup_files(tmp_path, ramp={"pulses": [(ramp_ps - 20e3, ramp_ps - 10e3), (ramp_ps + 20e3, ramp_ps + 25e3)]})
    found = figures(run("startup", tmp_path)[1])
    assert found["still_toggles"] == [2]
    assert found["ramp_excursion_v"][0] > 1.0


@pytest.mark.parametrize("clocked, words", [
    ({"still_v": 0.3}, "ckout sits at 0.3000 V"),
    ({"still_v": 1.18}, "ckout sits at 1.1800 V"),
    ({"still_a": -1.55e-3}, "still supply current is 1550.0 uA"),
])
def test_clocked_run_must_continue_the_ramp(tmp_path, capsys, clocked, words):
    startup_files(tmp_path, clocked=clocked)
    code, text = run("startup", tmp_path)
    assert code == 2
    assert figures(text) == {}
    error = capsys.readouterr().err
    assert words in error and "does not continue the ramp" in error


def test_clocked_run_within_its_match_passes(tmp_path):
    # 0.05 V (4% of vdd) and 1.5% of current apart
    startup_files(tmp_path, clocked={"still_v": 0.07, "still_a": -1.5225e-3})
    assert run("startup", tmp_path)[0] == 0


@pytest.mark.parametrize("ramp, words", [
    ({"after_ns": 20.0}, "shorter than the 30 ns still window"),
    ({"end_v": 1.08}, "the supply ends at 1.0800 V"),
])
def test_ramp_that_cannot_be_read_fails(tmp_path, capsys, ramp, words):
    startup_files(tmp_path, ramp=ramp)
    assert run("startup", tmp_path)[0] == 2
    assert words in capsys.readouterr().err


def test_ramp_with_the_clocked_columns_fails(tmp_path, capsys):
    startup_files(tmp_path)
    shutil.copy(tmp_path / phase.WAVE_FILE, tmp_path / phase.RAMP_FILE)
    assert run("startup", tmp_path)[0] == 2
    assert "header has no column v(vdd)" in capsys.readouterr().err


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


GARBLED_CASES = [
    ("garbled_row.dat", "not a row of numbers"),
    ("wrong_header.dat", "header has no column v(cki_src_p)"),
    ("missing_column.dat", "header has no column v(xdut.vbd)"),
    ("no_header.dat", "not a header of vector names"),
    ("doubled_column.dat", "header names v(xdut.vbn) twice"),
    ("cut_row.dat", "expected 10 finite numbers"),
    ("time_backwards.dat", "time does not increase"),
]


@pytest.mark.parametrize("case, words", GARBLED_CASES)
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


@pytest.mark.parametrize("present", [phase.RAMP_FILE, phase.WAVE_FILE])
def test_startup_missing_file_fails(tmp_path, capsys, present):
    startup_files(tmp_path)
    (tmp_path / ({phase.RAMP_FILE, phase.WAVE_FILE} - {present}).pop()).unlink()
    code, text = run("startup", tmp_path)
    assert code == 2
    assert figures(text) == {}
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
    ("0.1e-9 0.9 0.9 abc 1.0 -2e-3 0.45 0.62 0.52", "not a row of numbers"),
    ("0.1e-9 0.9 0.9 1.0 -2e-3 0.45 0.62 0.52", "expected 9 finite numbers"),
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
    rewrite(tmp_path / schedule.wave_file(0), phase.CORE,
            out_p=lambda time, values: numpy.full_like(time, 0.91), out_n=lambda time, values: numpy.full_like(time, 0.9))
    code, text = run_core(tmp_path)
    assert code == 1
    assert "code 0: out_p - out_n rises through zero 0 times" in text
    assert "inl_lsb" not in figures(text)


# -----------------------------------------------------------------------------
# Columns by name
# -----------------------------------------------------------------------------

def test_columns_found_by_name_in_any_order(tmp_path):
    waves.bench_waves(tmp_path, "whole", bowed)
    for path in tmp_path.iterdir():
        lines = path.read_text().split("\n")
        rows = [line.split() for line in lines if line]
        order = [0, 9, 5, 4, 8, 1, 7, 6, 3, 2]
        path.write_text("\n".join(" ".join(row[index] for index in order) for row in rows) + "\n")
    bowed_figures("whole", tmp_path)


@pytest.mark.parametrize("case, words", GARBLED_CASES)
def test_garbled_sensitivity_file_fails(tmp_path, case, words):
    waves.bench_waves(tmp_path, "mismatch", straight)
    shutil.copy(CASES / case, tmp_path / "sens_vbp.dat")
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "sensitivities not given: " in text and "sens_vbp.dat" in text and words in text
    assert figures(text) == {}


@pytest.mark.parametrize("node", phase.BIAS_NODES)
def test_missing_sensitivity_file_fails(tmp_path, node):
    waves.bench_waves(tmp_path, "whole", straight)
    (tmp_path / f"sens_{node}.dat").unlink()
    code, text = run("whole", tmp_path)
    assert code == 1
    assert f"sens_{node}.dat: no such waveform file" in text
    assert figures(text) == {}


def test_core_file_in_a_chain_bench_fails(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    waves.core_waves(tmp_path, straight, codes=[127], sensitivity_runs=False)
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "code 127:" in text and "header has no column v(ckout)" in text
    assert "dnl_64" not in figures(text)


# -----------------------------------------------------------------------------
# Converter delay in the chain
# -----------------------------------------------------------------------------

def delays(text):
    found = {}
    for line in text.split("\n"):
        if ": converter delay " in line:
            found[int(line.split()[1].rstrip(":"))] = float(line.split()[4])
    return found


def humped(code):
    return waves.CONVERTER_DELAY_PS + 0.3 * LSB * math.sin(math.pi * code / 127)


def test_converter_delay_of_each_code(tmp_path):
    # A swapped load difference would read 330 ps off, a load read against the edge the other way round negative.
    waves.bench_waves(tmp_path, "whole", bowed, delay=humped)
    code, text = run("whole", tmp_path)
    assert code == 0
    found = delays(text)
    assert sorted(found) == schedule.codes("whole")
    for number, value in found.items():
        assert value == pytest.approx(humped(number), abs=0.01)
    assert figures(text)["d2s_code_delay_lsb"] == [pytest.approx(0.3 * math.sin(math.pi * 64 / 127), abs=0.002)]


def test_converter_delay_in_lsb_of_the_run(tmp_path):
    # Twice the step of the edge phase, the same delay in ps: half the figure.
    waves.bench_waves(tmp_path, "whole", lambda code: OFFSET_PS + 2 * LSB * code, delay=humped)
    found = figures(run("whole", tmp_path)[1])
    assert found["d2s_code_delay_lsb"] == [pytest.approx(0.15 * math.sin(math.pi * 64 / 127), abs=0.002)]


def test_converter_delay_against_the_end_point_line(tmp_path):
    # A delay that grows evenly with the code only changes the step, so the figure is zero.
    waves.bench_waves(tmp_path, "whole", straight, delay=lambda code: 100.0 + 0.02 * code)
    assert figures(run("whole", tmp_path)[1])["d2s_code_delay_lsb"] == [pytest.approx(0.0, abs=0.002)]


def test_converter_delay_across_the_period_boundary(tmp_path):
    # Edges near 790 ps, load crossings before the cki crossing: the delay stays continuous.
    waves.bench_waves(tmp_path, "whole", lambda code: 700.0 + LSB * code, delay=lambda code: 150.0 - 0.5 * LSB * (code == 96))
    code, text = run("whole", tmp_path)
    assert delays(text)[127] == pytest.approx(150.0, abs=0.01)
    assert figures(text)["d2s_code_delay_lsb"] == [pytest.approx(0.5, abs=0.002)]


def test_swapped_load_legs_read_the_other_crossing(tmp_path):
    waves.bench_waves(tmp_path, "whole", straight, swapped=True)
    found = delays(run("whole", tmp_path)[1])
    assert found[64] == pytest.approx(waves.CONVERTER_DELAY_PS - waves.LOAD_HIGH_PS + schedule.PERIOD_PS, abs=0.01)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_worst_converter_delay_in_both_orders(tmp_path, signs):
    bend = {32: signs[0] * 0.2, 96: signs[1] * 0.35}
    waves.bench_waves(tmp_path, "whole", straight, delay=lambda code: 120.0 + LSB * bend.get(code, 0.0))
    assert figures(run("whole", tmp_path)[1])["d2s_code_delay_lsb"] == [pytest.approx(0.35, abs=0.002)]


def test_converter_delay_needs_the_load_settled(tmp_path):
    # The load crossing of code 48 still decays while its sampling edge has settled.
    amplitude = 0.4 / left_after_last_block(1.0, 0.9, 48)
    waves.bench_waves(tmp_path, "whole", straight,
                      delay=lambda code: 120.0,
                      load_decay=lambda code, period: amplitude * 0.9 ** period if code == 48 else 0.0)
    code, text = run("whole", tmp_path)
    found = figures(text)
    assert "d2s_code_delay_lsb" not in found
    assert "d2s_code_delay_lsb not given: code 48 has not settled (load phase" in text
    assert found["settle_lsb"] == [pytest.approx(0.4, rel=0.1)]


# -----------------------------------------------------------------------------
# Bias drift and sensitivities
# -----------------------------------------------------------------------------

def sensitivities(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("sensitivity of the "):
            kind = line.split()[3]
            words = line.split(": ")[1].replace(" ps/mV", "").split(", ")
            found[kind] = {word.split()[0]: float(word.split()[1]) for word in words}
    return found


def parts(text, kind="phase"):
    """{code: (phase part, bias part)} in LSB, None where not known."""
    found = {}
    for line in text.split("\n"):
        if line.startswith("code ") and f": {kind} " in line and "phase part" in line:
            code = int(line.split()[1].rstrip(":"))
            phase_text = line.split("phase part ")[1].split(",")[0]
            bias_text = line.split("bias part ")[1]
            found[code] = tuple(None if "not" in value else float(value.split()[0]) for value in (phase_text, bias_text))
    return found


def drift_left(amplitude, ratio, code):
    """Mean of amplitude ratio**period over the last block window of a code's run, in V."""
    end = waves.read_periods(code, straight(code))[-1] + straight(code) / schedule.PERIOD_PS
    start = end - BLOCK
    return amplitude * (ratio ** end - ratio ** start) / ((end - start) * math.log(ratio))


def node_drift(node, amplitude, ratio):
    return lambda code: lambda name, period: amplitude * ratio ** period if name == node else 0.0 * period


@pytest.mark.parametrize("bench", ["whole", "mismatch", "core"])
def test_sensitivities_solved_from_the_runs(tmp_path, bench):
    waves.bench_waves(tmp_path, bench, straight)
    found = sensitivities(run(bench, tmp_path)[1])
    kinds = phase.bench_kinds(bench)
    assert sorted(found) == sorted(kinds)
    for kind in kinds:
        for node in phase.BIAS_NODES:
            assert found[kind][node] == pytest.approx(waves.SENSITIVITY[kind][node] * 1e-3, abs=2e-4)


def test_sensitivity_signs_kept(tmp_path):
    swapped = {kind: {node: -value for node, value in values.items()} for kind, values in waves.SENSITIVITY.items()}
    waves.bench_waves(tmp_path, "mismatch", straight, sensitivity=swapped)
    found = sensitivities(run("mismatch", tmp_path)[1])
    assert found["edge"] == {node: pytest.approx(-waves.SENSITIVITY["edge"][node] * 1e-3, abs=2e-4) for node in phase.BIAS_NODES}


@pytest.mark.parametrize("node, ratio", [("vbn", 0.98), ("vbp", 0.95), ("vbd", 0.95)])
def test_known_bias_drift_gives_its_bias_part(tmp_path, node, ratio):
    # vbp has a negative sensitivity: its part must add, never cancel.
    sensitivity = abs(waves.SENSITIVITY["edge"][node])
    amplitude = 0.05 * LSB / sensitivity / drift_left(1.0, ratio, 0)
    waves.bench_waves(tmp_path, "mismatch", straight, drift=node_drift(node, amplitude, ratio))
    found = parts(run("mismatch", tmp_path)[1])
    known = sensitivity * drift_left(amplitude, ratio, 0) / LSB
    assert known == pytest.approx(0.05)
    assert found[0][1] == pytest.approx(known, rel=0.1)
    assert found[127][1] == pytest.approx(sensitivity * drift_left(amplitude, ratio, 127) / LSB, rel=0.1)


@pytest.mark.parametrize("node", ["vbn", "vbd"])
def test_slow_mode_hidden_under_the_floor_must_not_pass(tmp_path, node):
    # A bias mode of 0.93 a block moves the phase by steps under 0.01 LSB and leaves 0.11 LSB. With a
    # large vbd sensitivity the node's own steps fall under its floor as well.
    ratio = 0.93 ** (1 / BLOCK)
    sensitivity = dict(waves.SENSITIVITY, edge=dict(waves.SENSITIVITY["edge"], vbd=4000.0))
    scale = sensitivity["edge"][node]
    amplitude = 0.11 * LSB / scale / drift_left(1.0, ratio, 0)

    def decay(code, period):
        return scale * amplitude * ratio ** (period + straight(code) / schedule.PERIOD_PS)

    waves.bench_waves(tmp_path, "mismatch", straight, decay=decay, drift=node_drift(node, amplitude, ratio),
                      sensitivity=sensitivity)
    code, text = run("mismatch", tmp_path)
    found = figures(text)
    phase_part, bias_part = parts(text)[0]
    assert phase_part < 0.05
    assert bias_part == pytest.approx(0.11, rel=0.1)
    assert found["settle_lsb"][0] > 0.1
    assert "dnl_64 not given: code 0 has not settled" in text


@pytest.mark.parametrize("late_code", [0, 127])
def test_worst_bias_part_sets_settle_lsb_in_both_orders(tmp_path, late_code):
    ratio = 0.95
    amplitude = 0.05 * LSB / 1500.0 / drift_left(1.0, ratio, 0)

    def drift(code):
        return node_drift("vbd", amplitude * (1.6 if code == late_code else 1.0), ratio)(code)

    waves.bench_waves(tmp_path, "mismatch", straight, drift=drift)
    found = figures(run("mismatch", tmp_path)[1])
    assert found["settle_lsb"] == [pytest.approx(0.08, rel=0.1)]


def test_bias_node_that_has_not_settled_gives_no_reading(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight,
                      drift=lambda code: (lambda name, period: 1e-4 * period if name == "vbp" and code == 127 else 0.0 * period))
    code, text = run("mismatch", tmp_path)
    assert "settle_lsb not given" in text
    assert "dnl_64 not given: no reading" not in text
    assert "inl_lsb not given: code 127 has not settled (vbp has not settled)" in text


def test_node_steps_under_the_floor_bounded_with_the_bias_ratio():
    ratio = phase.BIAS_BLOCK_RATIO / (1 - phase.BIAS_BLOCK_RATIO)
    assert phase.node_remainder_v([0.5, 0.5 + 0.8e-6, 0.5 + 1.4e-6, 0.5 + 1.8e-6]) == pytest.approx(0.6e-6 * ratio, rel=1e-6)
    # readable steps keep their own ratio
    assert phase.node_remainder_v([0.5, 0.5 + 4e-4, 0.5 + 6e-4, 0.5 + 7e-4]) == pytest.approx(1e-4, rel=1e-6)


def test_stuck_base_code_takes_the_sensitivities_with_it(tmp_path):
    waves.bench_waves(tmp_path, "mismatch", straight)
    rewrite(tmp_path / schedule.wave_file(64), ckout=lambda time, ckout: numpy.full_like(time, 0.6 * 1.2))
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "sensitivities not given: no reading of code 64" in text
    assert figures(text) == {}


def test_injection_that_does_not_move_its_node_fails(tmp_path):
    weak = dict(waves.SHIFTS, vbp={"vbn": 0.0, "vbp": -0.5e-3, "vbd": 0.0})
    waves.bench_waves(tmp_path, "mismatch", straight, shifts=weak)
    code, text = run("mismatch", tmp_path)
    assert code == 1
    assert "sens_vbp.dat: vbp moves -0.500 mV, under the 1 mV needed" in text
    assert figures(text) == {}
