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


def run(bench, folder, vdd="1.2"):
    out = io.StringIO()
    code = phase.main([bench, "--dir", str(folder), "--vdd", vdd], out)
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


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_delay_found_within_10_fs(tmp_path):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", bowed, high_ps=330.0)
    code, text = run("whole", tmp_path)
    assert code == 0
    for line in text.split("\n"):
        if line.startswith("phase of code"):
            number = int(line.split()[3].rstrip(":"))
            assert float(line.split()[4]) == pytest.approx(bowed(number), abs=0.01)
    found = figures(text)
    assert found["span_ps"][0] == pytest.approx(127 * LSB, abs=0.01)
    assert found["lsb_ps"][0] == pytest.approx(LSB, abs=1e-4)
    assert found["inl_lsb"][0] == pytest.approx(0.8 * math.sin(math.pi * 64 / 127), abs=0.01)
    assert found["repeat_lsb"] == [pytest.approx(0.0, abs=0.01)]


def test_falling_edge_not_rising(tmp_path):
    # With a 330 ps high time a rising-edge reading would land 330 ps early.
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", lambda code: 250.0 + LSB * code, high_ps=330.0)
    text = run("whole", tmp_path)[1]
    assert "phase of code 0: 250.000 ps" in text


def test_sign_of_the_law_kept(tmp_path):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", lambda code: 500.0 - LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["span_ps"][0] == pytest.approx(-127 * LSB, abs=0.01)
    assert found["lsb_ps"][0] < 0


def test_phase_measured_from_reference_not_to_it(tmp_path):
    # Against the reference a 100 ps phase is +100, never 800 - 100.
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: 100.0 + LSB * code)
    text = run("mismatch", tmp_path)[1]
    assert "phase of code 0: 100.000 ps" in text


def test_double_step_found(tmp_path):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", lambda code: OFFSET_PS + 2 * LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["lsb_ps"][0] == pytest.approx(2 * LSB, abs=1e-4)
    assert found["span_ps"][0] == pytest.approx(254 * LSB, abs=0.01)


def test_carry_dnl(tmp_path):
    # Code 64 is 0.4 LSB late and code 16 is 0.3 LSB early.
    shift = {64: 0.4 * LSB, 16: -0.3 * LSB}
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "carry", lambda code: OFFSET_PS + LSB * code + shift.get(code, 0.0))
    found = figures(run("carry", tmp_path)[1])
    assert found["dnl_64"][0] == pytest.approx(0.4, abs=0.01)
    assert found["dnl_16"][0] == pytest.approx(-0.3, abs=0.01)
    assert found["dnl_1"][0] == pytest.approx(0.0, abs=0.01)
    # The repeated code 64 is read from the same law, so it agrees.
    assert found["repeat_lsb"][0] == pytest.approx(0.0, abs=0.01)


def test_phase_across_the_period_boundary(tmp_path):
    # Code 0 near 790 ps and code 127 past 800 ps: the span must not fold.
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", lambda code: 790.0 + LSB * code)
    found = figures(run("whole", tmp_path)[1])
    assert found["span_ps"][0] == pytest.approx(127 * LSB, abs=0.01)
    assert found["inl_lsb"][0] == pytest.approx(0.0, abs=0.01)


def test_repeat_read_from_both_sides(tmp_path):
    windows = schedule.windows("whole")
    late = windows[-1].start_ps

    def law(code, time=None):
        return OFFSET_PS + LSB * code

    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", law)
    # Move the last window's edges by 0.3 LSB, as a slow tail would.
    data = phase.read_waves(tmp_path / phase.WAVE_FILE)
    shifted = numpy.interp(data.time_ps - 0.3 * LSB, data.time_ps, data.ckout)
    ckout = numpy.where(data.time_ps >= late, shifted, data.ckout)
    positive, negative = waves.reference(data.time_ps)
    waves.write(tmp_path / phase.WAVE_FILE, data.time_ps, ckout, positive, negative, data.supply)
    found = figures(run("whole", tmp_path)[1])
    assert found["repeat_lsb"][0] == pytest.approx(0.3, abs=0.01)


# -----------------------------------------------------------------------------
# Edges, duty and supply
# -----------------------------------------------------------------------------

def test_edges_duty_and_power(tmp_path):
    # A 50 ps 0-100% ramp is 30 ps from 20% to 80%; 330 of 800 ps high.
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code,
                      high_ps=330.0, edge_ps=50.0, supply_a=-2.5e-3)
    found = figures(run("mismatch", tmp_path)[1])
    assert found["rise_ps"] == [pytest.approx(30.0, abs=0.05)] * 5
    assert found["fall_ps"] == [pytest.approx(30.0, abs=0.05)] * 5
    assert found["duty_pct"] == [pytest.approx(100 * 330 / 800, abs=0.01)] * 5
    assert found["supply_mw"][0] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("slow_code", [0, 127])
def test_each_window_reports_its_own_edge(tmp_path, slow_code):
    # One slow window, first or last: its own figure shows it, the others don't.
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code,
                      edge_of=lambda code: 80.0 if code == slow_code else 40.0)
    found = figures(run("mismatch", tmp_path)[1])
    order = schedule.SEQUENCES["mismatch"]
    for code, rise in zip(order, found["rise_ps"]):
        assert rise == pytest.approx(48.0 if code == slow_code else 24.0, abs=0.05)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_worst_inl_in_both_orders(tmp_path, signs):
    bend = {32: signs[0] * 1.1, 96: signs[1] * 1.7}
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "whole", lambda code: OFFSET_PS + LSB * (code + bend.get(code, 0.0)))
    found = figures(run("whole", tmp_path)[1])
    assert found["inl_lsb"][0] == pytest.approx(1.7, abs=0.01)


def test_power_sign_follows_the_source(tmp_path):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code, supply_a=+1e-3)
    found = figures(run("mismatch", tmp_path)[1])
    assert found["supply_mw"][0] == pytest.approx(-1.2, abs=1e-6)


def test_stuck_output_gives_no_phase(tmp_path):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code, high_ps=0.0, edge_ps=0.0)
    data = phase.read_waves(tmp_path / phase.WAVE_FILE)
    positive, negative = waves.reference(data.time_ps)
    waves.write(tmp_path / phase.WAVE_FILE, data.time_ps, numpy.full_like(data.time_ps, 0.6 * 1.2), positive, negative, data.supply)
    code, text = run("mismatch", tmp_path)
    assert code == 0
    assert figures(text)["lsb_ps"][0] != figures(text)["lsb_ps"][0]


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
    """The first edge whose offset is within 0.5 LSB, after the clocks start."""
    clock = schedule.STARTUP_CLOCK_NS * 1e3
    period = clock // schedule.PERIOD_PS + 1
    while offset_ps * math.exp(-(period * schedule.PERIOD_PS - clock) / (tau_ns * 1e3)) > 0.5 * LSB:
        period += 1
    offset = offset_ps * math.exp(-(period * schedule.PERIOD_PS - clock) / (tau_ns * 1e3))
    return (period * schedule.PERIOD_PS + 300.0 + offset - clock) / 1e3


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

def test_missing_file_fails(tmp_path, capsys):
    code, _ = run("whole", tmp_path)
    assert code == 2
    assert "no such waveform file" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [
    ("garbled_row.dat", "not a row of numbers"),
    ("wrong_header.dat", "header is"),
    ("cut_row.dat", "expected 5 finite numbers"),
    ("time_backwards.dat", "time does not increase"),
])
def test_garbled_file_fails(tmp_path, capsys, case, words):
    shutil.copy(CASES / case, tmp_path / phase.WAVE_FILE)
    code, _ = run("whole", tmp_path)
    assert code == 2
    assert words in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code)
    code, _ = run("whole", tmp_path)
    assert code == 2
    assert "before the last window" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", [None, "abc", "12"])
def test_supply_must_be_given(tmp_path, vdd, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    waves.bench_waves(tmp_path / phase.WAVE_FILE, "mismatch", lambda code: OFFSET_PS + LSB * code)
    out = io.StringIO()
    argv = ["mismatch", "--dir", str(tmp_path)] + (["--vdd", vdd] if vdd else [])
    assert phase.main(argv, out) == 2
