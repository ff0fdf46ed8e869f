import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise as chz  # noqa: E402

CASES = os.path.join(HERE, "cases")


# FIGURES
def test_figures_known_lines():
    text = "noise\nq1_nc = 1.0400e+01\n  q2_nc =  -9.5\nother = 3\n"
    assert chz.figures(text, ["q1_nc", "q2_nc"]) == {"q1_nc": 10.4, "q2_nc": -9.5}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(chz.CharacteriseError):
        chz.figures("q1_nc = 1.0\n", ["q1_nc", "q2_nc"])
    with pytest.raises(chz.CharacteriseError):
        chz.figures("q1_nc = abc\nq2_nc = 1\n", ["q1_nc", "q2_nc"])
    with pytest.raises(chz.CharacteriseError):
        chz.figures("q1_nc = nan\n", ["q1_nc"])


def test_figures_twice_fails():
    with pytest.raises(chz.CharacteriseError):
        chz.figures("q1_nc = 1\nq1_nc = 2\n", ["q1_nc"])


# COLUMNS
def test_columns_by_name():
    columns = chz.read_columns(os.path.join(CASES, "characterise_sweep.txt"), ["v-sweep", "v(cmp)"])
    assert list(columns["v-sweep"]) == [1.0, 0.5, 0.0]
    assert list(columns["v(cmp)"]) == [0.0, 0.0, 1.8]


@pytest.mark.parametrize("name", ["characterise_garbled.txt", "characterise_short_row.txt", "no_such_file.txt"])
def test_columns_bad_file_fails(name):
    with pytest.raises(chz.CharacteriseError):
        chz.read_columns(os.path.join(CASES, name), ["v-sweep"])


def test_columns_missing_column_fails():
    with pytest.raises(chz.CharacteriseError):
        chz.read_columns(os.path.join(CASES, "characterise_sweep.txt"), ["v(dx)"])


# THRESHOLD
def test_threshold_interpolates_where_output_rises():
    swept = np.array([0.4, 0.3, 0.2, 0.1, 0.0])
    output = np.array([0.0, 0.0, 0.0, 1.8, 1.8])
    watched = swept * 0.8
    # rises through 0.9 halfway between 0.2 and 0.1
    assert chz.threshold(swept, output, watched, 0.9) == pytest.approx(0.12)


def test_threshold_follows_the_sweep_order():
    swept = np.array([0.0, 0.1, 0.2, 0.3])
    output = np.array([0.0, 0.0, 1.8, 1.8])
    assert chz.threshold(swept, output, swept, 0.9) == pytest.approx(0.15)


def test_threshold_without_a_rise_fails():
    swept = np.array([0.2, 0.1, 0.0])
    with pytest.raises(chz.CharacteriseError):
        chz.threshold(swept, np.zeros(3), swept, 0.9)
    with pytest.raises(chz.CharacteriseError):
        chz.threshold(swept, np.full(3, 1.8), swept, 0.9)


# INTERPOLATION
def test_at_either_order():
    up = np.array([0.0, 1.0, 2.0])
    assert chz.at(up, up * 3, 1.5) == pytest.approx(4.5)
    assert chz.at(up[::-1], (up * 3)[::-1], 1.5) == pytest.approx(4.5)
    with pytest.raises(chz.CharacteriseError):
        chz.at(up, up, 2.5)


def test_current_table_holds_each_code_beyond_its_range():
    dx_full = np.array([0.8, 0.4, 0.0])
    sink_full = np.array([1.0e-3, 1.0e-3, 0.0])
    dx_one = np.array([0.0, 0.2, 1.2])
    sink_one = np.array([0.0, 75e-6, 75e-6])
    table = chz.current_table(dx_full, sink_full, dx_one, sink_one, points=4)
    assert [row[0] for row in table] == pytest.approx([0.0, 0.4, 0.8, 1.2])
    assert table[1][2] == pytest.approx(1.0e-3)
    assert table[3][2] == pytest.approx(1.0e-3)
    assert table[1][1] == pytest.approx(75e-6)
    assert table[0][1] == 0.0 and table[0][2] == 0.0


def sweep(path_ohms, cascode_ohms, amps):
    terminal = np.linspace(4.0, 0.0, 201)
    dt = np.minimum(terminal - amps * path_ohms, 3.0)
    dx = np.minimum(dt - amps * cascode_ohms, 0.8)
    cmp = np.where(dx < 0.12, 1.8, 0.0)
    return {"v-sweep": terminal, "sink": np.full(terminal.shape, amps), "v(dt)": dt, "v(dx)": dx, "v(cmp)": cmp}


def test_path_parameters_known_answer():
    parameters = chz.path_parameters(sweep(20.0, 10.0, 1.0e-3), sweep(20.0, 10.0, 75e-6), 0.9)
    assert parameters["path_r"] == pytest.approx(20.0, rel=1e-3)
    assert parameters["cascode_r"] == pytest.approx(10.0, rel=1e-3)
    assert parameters["switch_clamp_v"] == pytest.approx(3.0)
    assert parameters["cascode_clamp15_v"] == pytest.approx(0.8)
    assert parameters["cmp_vt"] == pytest.approx(0.12, abs=0.02)


# MODEL AGAINST TRANSISTORS
def test_worse_error_in_either_order():
    assert chz.worse_error_pct([10.0, 19.0], [10.1, 20.0]) == pytest.approx(5.0)
    assert chz.worse_error_pct([19.0, 10.0], [20.0, 10.1]) == pytest.approx(5.0)
    assert chz.worse_error_pct([21.0, 10.0], [20.0, 10.0]) == pytest.approx(5.0)


def test_worse_error_unusable_fails():
    with pytest.raises(chz.CharacteriseError):
        chz.worse_error_pct([1.0], [0.0])
    with pytest.raises(chz.CharacteriseError):
        chz.worse_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(chz.CharacteriseError):
        chz.worse_error_pct([], [])
