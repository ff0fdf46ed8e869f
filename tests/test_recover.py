import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import recover  # noqa: E402

CASES = os.path.join(HERE, "cases")
ARGS = ["--current", "vsense", "--fire", "xchan.cmp", "--start", "1e-6", "--stop", "20.5e-6", "--setpoint", "1.125e-3", "--threshold", "0.9"]


def run(raw, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "recover.py"), os.path.join(CASES, raw), *extra],
                          capture_output=True, text=True)


def test_known_dip():
    done = run("recover_dip.raw.txt", *ARGS)
    assert done.returncode == 0
    assert "recover_us = 0.6000" in done.stdout
    assert "fire_time_us = 10.0000" in done.stdout


def test_last_excursion_counts_in_either_order():
    time = np.arange(0, 10.0, 0.1) * 1e-6
    fire = np.where(time >= 2e-6, 1.8, 0.0)
    for first, second in ((0.5e-3, 0.95e-3), (0.95e-3, 0.5e-3)):
        current = np.full(len(time), 1.125e-3)
        current[(time > 2.05e-6) & (time < 2.35e-6)] = first
        current[(time > 3.05e-6) & (time < 3.45e-6)] = second
        fired, seconds = recover.recover(time, current, fire, 1e-6, 9e-6, 1.125e-3, 0.9)
        assert fired == pytest.approx(2e-6)
        assert seconds == pytest.approx(1.4e-6, abs=1e-9)


def test_overshoot_counts_like_a_dip():
    time = np.arange(0, 5.0, 0.1) * 1e-6
    fire = np.where(time >= 1e-6, 1.8, 0.0)
    current = np.where((time > 1.05e-6) & (time < 1.75e-6), 1.3e-3, 1.125e-3)
    assert recover.recover(time, current, fire, 0, 4e-6, 1.125e-3, 0.9)[1] == pytest.approx(0.7e-6, abs=1e-9)


def test_sign_of_current_does_not_matter():
    time = np.arange(0, 5.0, 0.1) * 1e-6
    fire = np.where(time >= 1e-6, 1.8, 0.0)
    current = np.where((time > 1.05e-6) & (time < 1.25e-6), 0.2e-3, 1.125e-3)
    assert recover.recover(time, current, fire, 0, 4e-6, 1.125e-3, 0.9)[1] == pytest.approx(recover.recover(time, -current, fire, 0, 4e-6, 1.125e-3, 0.9)[1])


def test_no_firing_fails_the_figure():
    done = run("recover_dip.raw.txt", *ARGS[:-4], "--stop", "5e-6", "--setpoint", "1.125e-3", "--threshold", "0.9")
    assert "recover_us = failed" in done.stdout and "never fired" in done.stderr
    assert "recover_us = 0" not in done.stdout


def test_missing_raw_fails():
    done = run("no_such.raw", *ARGS)
    assert done.returncode != 0 and "recover_us" not in done.stdout


def test_unsaved_node_fails():
    done = run("recover_dip.raw.txt", "--current", "vnone", *ARGS[2:])
    assert done.returncode != 0 and "vnone" in done.stderr
