# ==============================================================================
# test_merge_fingers.py   merging of extracted parallel fingers
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(w.split("=", 1) for w in words[6:])
            out[tuple(words[1:5]), params["l"]] = params
    return out


# known answers
def test_fingers_add_in_both_orientations():
    text, n_in, n_out = merge_fingers.merge(CASE.read_text())
    short = devices(text)[("d", "g", "s", "b"), "0.13u"]
    assert float(short["w"]) == pytest.approx(1.5e-6)
    assert short["ng"] == "3"
    assert float(short["ad"]) == pytest.approx(50e-15)
    assert float(short["as"]) == pytest.approx(50e-15)
    assert float(short["pd"]) == pytest.approx(5e-6)
    assert float(short["ps"]) == pytest.approx(5e-6)
    assert n_in == 7 and n_out == 4


def test_other_length_stays_apart_and_keeps_a_token_area():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    long = devices(text)[("d", "g", "s", "b"), "1u"]
    assert float(long["as"]) == pytest.approx(1e-24)
    assert float(long["ad"]) == pytest.approx(5e-15)


def test_capacitors_add_and_resistor_passes():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    caps = [l for l in text.splitlines() if l.startswith("CM")]
    assert len(caps) == 1
    assert float(caps[0].split()[3]) == pytest.approx(2e-15)
    assert any(re.match(r"X4 d s b rppd", l) for l in text.splitlines())
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends cell")


# bad input
def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                          str(tmp_path / "none.spice"), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no netlist" in run.stderr


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c d g s b\nX0 d g s b sg13_lv_nmos w=wide l=0.13u\n.ends c\n")
