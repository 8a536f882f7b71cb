# =============================================================================
# test_fingers.py  merging of parallel MOS fingers in an extracted netlist
# =============================================================================

import io
from pathlib import Path

import pytest

import fingers

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    """{(drain, gate, source, bulk, model, w in um): sizes} of the merged lines"""
    found = {}
    for line in text:
        if line.startswith("X"):
            words = line.split()
            values = {key: fingers.number(value) for key, value in
                      (word.split("=", 1) for word in words if "=" in word)}
            found[(*words[1:6], round(values["w"] * 1e6, 3))] = values
    return found


def test_facing_fingers_merge_with_their_junctions_summed():
    text, count = fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    merged = devices(text)
    assert count == 4
    pair = merged[("a", "g", "b", "vss", "sg13_lv_nmos", 0.5)]
    assert pair["m"] == 3
    # X1 faces the other way, so its as and ps are counted as ad and pd
    assert pair["ad"] * pair["m"] == pytest.approx(0.10e-12 + 0.30e-12 + 0.10e-12)
    assert pair["as"] * pair["m"] == pytest.approx(0.20e-12 + 0.05e-12 + 0.20e-12)
    assert pair["pd"] * pair["m"] == pytest.approx(1.0e-6 + 3.0e-6 + 1.0e-6)
    assert pair["ps"] * pair["m"] == pytest.approx(2.0e-6 + 0.5e-6 + 2.0e-6)
    assert pair["w"] == pytest.approx(0.5e-6)


def test_other_gate_width_or_model_stays_apart():
    text, _ = fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    merged = devices(text)
    assert merged[("a", "h", "b", "vss", "sg13_lv_nmos", 0.5)]["m"] == 1
    assert merged[("a", "g", "b", "vdd", "sg13_lv_pmos", 0.5)]["m"] == 1
    wide = merged[("a", "g", "b", "vss", "sg13_lv_nmos", 1.0)]
    assert wide["m"] == 2
    assert wide["ad"] * 2 == pytest.approx(0.10e-12 + 0.10e-12)
    assert wide["as"] * 2 == pytest.approx(0.20e-12 + 0.20e-12)


def test_capacitors_and_header_pass_unchanged():
    text, _ = fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert text[0] == "* t, extracted by Magic"
    assert "Cw0 a b 1.5e-15" in text
    assert text[-1] == ".ends t"


def test_written_file_and_count(tmp_path):
    out = io.StringIO()
    target = tmp_path / "merged.spice"
    assert fingers.main([str(CASES / "fingers.spice"), str(target)], out) == 0
    assert "7 MOS fingers merged into 4 devices" in out.getvalue()
    assert target.read_text().count("\nX") == 4


def test_garbled_size_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt t a g b vss\nX0 a g b vss sg13_lv_nmos w=0.5u l=oops ad=0 as=0 pd=0 ps=0\n.ends t\n")
    assert fingers.main([str(broken), str(tmp_path / "out.spice")], io.StringIO()) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_junction_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge([".subckt t a g b vss\n", "X0 a g b vss sg13_lv_nmos w=0.5u l=0.13u\n", ".ends t\n"])


def test_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], io.StringIO()) == 1
