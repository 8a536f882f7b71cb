# =============================================================================
# test_offset_deck.py  trip-point measurement of d2s_offset.sp
# =============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "d2s_offset.sp"



def test_ngspice_is_installed():
    # The deck tests below need ngspice; its absence is a failure, never a skip.
    assert shutil.which("ngspice"), "ngspice is not installed"


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def run(tmp_path, limiter_mv, output_mv, polarity=1):
    # tanh stand-ins for the limiter and output stage, with their trip points
    # placed where the test expects them
    deck = f"""synthetic converter
.param vdd = 1.2
vdd    vdd          0  {{vdd}}
vsweep sweep        0  dc 0
vop    out_p        0  1.0
von    out_n        0  1.0
blp    xd2s.o5p     0  v = 0.9 + 0.15*tanh((v(sweep) - {limiter_mv}e-3)*2000)
bln    xd2s.o5n     0  v = 0.9 - 0.15*tanh((v(sweep) - {limiter_mv}e-3)*2000)
bout   d2s_out      0  v = 0.6 + {polarity}*0.6*tanh((v(sweep) - {output_mv}e-3)*3000)
{control_block()}
.end
"""
    path = tmp_path / "offset.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    return float(match.group(1)) if match else None


def test_reads_known_trip_points(tmp_path):
    log = run(tmp_path, 0.37, -0.75)
    assert figure(log, "d2s_offset_mv") == pytest.approx(0.37, abs=0.005)
    assert figure(log, "d2s_trip_mv") == pytest.approx(-0.75, abs=0.005)


def test_order_and_sign_of_the_trip_points(tmp_path):
    log = run(tmp_path, -1.2, 0.6)
    assert figure(log, "d2s_offset_mv") == pytest.approx(-1.2, abs=0.005)
    assert figure(log, "d2s_trip_mv") == pytest.approx(0.6, abs=0.005)


def test_falling_output(tmp_path):
    log = run(tmp_path, 0.2, 0.9, polarity=-1)
    assert figure(log, "d2s_trip_mv") == pytest.approx(0.9, abs=0.005)


def test_no_crossing_gives_no_figure(tmp_path):
    log = run(tmp_path, 35, 0.1)
    assert figure(log, "d2s_offset_mv") is None
