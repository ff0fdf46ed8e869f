import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import merged_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases")


def devices(text):
    return {line.split()[0]: dict(word.split("=") for word in line.split() if "=" in word)
            for line in text.splitlines() if line.startswith("X")}


# known answers
def test_forty_fingers_fold_into_width():
    folded = devices(merged_fingers.fold_netlist(open(os.path.join(CASES, "merged_unit.spice")).read()))
    assert float(folded["X1"]["w"]) == pytest.approx(400)
    assert folded["X1"]["nf"] == "40"
    assert "M" not in folded["X1"] and "m" not in folded["X1"]


def test_continued_line_folds_and_keeps_areas():
    folded = devices(merged_fingers.fold_netlist(open(os.path.join(CASES, "merged_unit.spice")).read()))
    assert float(folded["X2"]["w"]) == pytest.approx(400)
    assert folded["X2"]["ad"] == "870" and folded["X2"]["ps"] == "843.78"


def test_single_device_unchanged():
    folded = devices(merged_fingers.fold_netlist(open(os.path.join(CASES, "merged_unit.spice")).read()))
    assert folded["X3"] == {"ad": "0.29", "pd": "2.58", "as": "0.29", "ps": "2.58", "w": "1", "l": "0.15"}


def test_capacitor_order_does_not_matter():
    first = merged_fingers.fold_netlist(open(os.path.join(CASES, "merged_unit.spice")).read())
    second = merged_fingers.fold_netlist(open(os.path.join(CASES, "merged_capacitors_reversed.spice")).read())
    assert first.split("\n")[1:] == second.split("\n")[1:]
    assert "C0 DX GND 1.5e-15" in first and "C1 DX inner 4e-16" in first


def test_suffixed_width():
    assert "w=4e-06 nf=4" in merged_fingers.fold("X1 d g s b nfet w=1u l=0.5 M=4")


# missing or garbled input
def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merged_fingers.py"), *args],
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run(os.path.join(CASES, "no_such.spice"), str(tmp_path / "out.spice"))
    assert done.returncode != 0 and "error" in done.stderr and not (tmp_path / "out.spice").exists()


def test_fractional_multiplier_fails(tmp_path):
    done = run(os.path.join(CASES, "merged_fractional.spice"), str(tmp_path / "out.spice"))
    assert done.returncode != 0 and "2.5" in done.stderr


def test_netlist_without_subcircuit_fails(tmp_path):
    done = run(os.path.join(CASES, "merged_no_subcircuit.spice"), str(tmp_path / "out.spice"))
    assert done.returncode != 0 and "subcircuit" in done.stderr


def test_garbled_width_fails():
    with pytest.raises(merged_fingers.NetlistError):
        merged_fingers.fold("X1 d g s b nfet w=ten l=0.5 M=4")
