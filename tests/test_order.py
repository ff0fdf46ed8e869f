import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import compare_rows  # noqa: E402
import reversed_netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_elements_reversed_within_each_level():
    text = reversed_netlist.reversed_text(open(case("order_netlist.spice")).read()).splitlines()
    assert text[1] == ".subckt cell a b"
    assert text[2:6] == ["R2 b 0 2k", "C1 m b 1f", "+ m=1", "R1 a m 1k"]
    assert text[6] == ".ends"
    assert text[7:] == ["X2 out 0 cell", "X1 in out cell"]


def test_reversing_twice_gives_the_netlist_back():
    text = open(case("order_netlist.spice")).read()
    assert reversed_netlist.reversed_text(reversed_netlist.reversed_text(text)) == text


def test_open_subcircuit_fails():
    with pytest.raises(reversed_netlist.NetlistError):
        reversed_netlist.reversed_text(open(case("order_open_subcircuit.spice")).read())


def test_missing_netlist_fails(tmp_path):
    assert reversed_netlist.main([case("no_such.spice"), str(tmp_path / "out.spice")]) == 1


def test_difference_outside_its_tolerance_is_caught(capsys):
    assert compare_rows.main([case("order_rows_reference.csv"), case("order_rows_other.csv"), case("order_tolerances.txt")]) == 1
    out = capsys.readouterr().out
    assert "main: 1.075 and 1.09, difference +0.015, tolerance 0.05, within" in out
    assert "fire: 0.15328 and 0.16328, difference +0.01, tolerance 0.005, OUTSIDE" in out
    assert "rows_outside = 1" in out


def test_both_orders_give_the_same_verdict(capsys):
    assert compare_rows.main([case("order_rows_other.csv"), case("order_rows_reference.csv"), case("order_tolerances.txt")]) == 1
    out = capsys.readouterr().out
    assert "difference -0.01" in out and "rows_outside = 1" in out


def test_same_run_is_within():
    reference = compare_rows.read_values(case("order_rows_reference.csv"))
    lines, outside = compare_rows.compare(reference, dict(reference), compare_rows.read_tolerances(case("order_tolerances.txt")))
    assert outside == [] and len(lines) == 3


def test_missing_row_fails(tmp_path):
    tolerances = tmp_path / "tolerances.txt"
    tolerances.write_text("junction 0.02\n")
    assert compare_rows.main([case("order_rows_reference.csv"), case("order_rows_other.csv"), str(tolerances)]) == 2


def test_garbled_value_and_missing_file_fail():
    assert compare_rows.main([case("order_rows_garbled.csv"), case("order_rows_other.csv"), case("order_tolerances.txt")]) == 2
    assert compare_rows.main([case("no_such.csv"), case("order_rows_other.csv"), case("order_tolerances.txt")]) == 2


def test_garbled_tolerance_fails(tmp_path):
    tolerances = tmp_path / "tolerances.txt"
    tolerances.write_text("main 0.05 0.1\n")
    with pytest.raises(compare_rows.CompareError):
        compare_rows.read_tolerances(str(tolerances))
