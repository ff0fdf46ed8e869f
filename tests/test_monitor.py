import io
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import monitor  # noqa: E402
import rawfile  # noqa: E402

CASES = os.path.join(HERE, "cases")


def stress(deck, raw="monitor_stress.raw.txt"):
    subcircuits, top = monitor.read_netlist(os.path.join(CASES, deck))
    names, data = rawfile.read(os.path.join(CASES, raw))
    return monitor.stress(names, data, monitor.devices(subcircuits, top))


def figures(deck):
    out = io.StringIO()
    monitor.report(stress(deck), out)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines() if " = " in line}


# known answers
def test_step_held_and_spike_peak():
    values = figures("monitor_stress.sp")
    assert values["lv_max_v"] == pytest.approx(2.5, abs=1e-3)
    assert values["lv_peak_v"] == pytest.approx(3.2, abs=1e-3)


def test_high_voltage_ratings():
    values = figures("monitor_stress.sp")
    assert values["hv_vgs_max_v"] == pytest.approx(5.2, abs=1e-3)
    assert values["hv_vds_max_v"] == pytest.approx(10.0, abs=1e-3)


def test_nmos_source_below_body():
    assert figures("monitor_stress.sp")["fwd_max_v"] == pytest.approx(0.45, abs=1e-3)


def test_pmos_drain_above_well():
    assert stress("monitor_pmos.sp")["fwd"][0] == pytest.approx(0.35, abs=1e-3)


def test_well_below_substrate():
    assert stress("monitor_well.sp")["fwd"][0] == pytest.approx(0.2, abs=1e-3)


def test_well_diode_forward():
    assert stress("monitor_diode.sp")["fwd"][0] == pytest.approx(0.35, abs=1e-3)


def test_well_diode_reversed_is_not_forward():
    assert stress("monitor_diode_reversed.sp")["fwd"][0] == pytest.approx(0.0, abs=1e-3)


def test_diode_element_forward():
    assert stress("monitor_diode_element.sp")["fwd"][0] == pytest.approx(0.35, abs=1e-3)


def test_diode_element_reversed_is_not_forward():
    assert stress("monitor_diode_element_reversed.sp")["fwd"][0] == pytest.approx(0.0, abs=1e-3)


# worst of unequal values
def test_order_of_devices_does_not_matter():
    assert figures("monitor_stress.sp") == figures("monitor_stress_reversed.sp")


def test_held_window_on_a_triangle():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0, 2.0, 0, 0])
    assert monitor.held(time, signal) == pytest.approx(1.0, abs=1e-6)
    assert monitor.held(time, -signal) == pytest.approx(0.0, abs=1e-9)


def test_ten_picosecond_spike_is_not_held():
    time = np.array([0, 2e-9, 2.005e-9, 2.01e-9, 4e-9])
    signal = np.array([0.1, 0.1, 3.0, 0.1, 0.1])
    assert monitor.held(time, signal) == pytest.approx(0.1, abs=1e-6)


# missing or garbled input
def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "monitor.py"), *args], capture_output=True, text=True)


def test_missing_raw_fails():
    done = run(os.path.join(CASES, "monitor_stress.sp"), os.path.join(CASES, "no_such.raw"))
    assert done.returncode != 0 and "error" in done.stderr and "_max_v" not in done.stdout


def test_truncated_raw_fails():
    done = run(os.path.join(CASES, "monitor_stress.sp"), os.path.join(CASES, "monitor_truncated.raw.txt"))
    assert done.returncode != 0 and "_max_v" not in done.stdout


def test_unknown_subcircuit_fails():
    done = run(os.path.join(CASES, "monitor_unknown_cell.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode != 0 and "missing_cell" in done.stderr


def test_run_without_high_voltage_device_fails():
    done = run(os.path.join(CASES, "monitor_pmos.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode != 0 and "hv_vgs" in done.stderr


def test_diode_with_three_nodes_fails():
    done = run(os.path.join(CASES, "monitor_diode_three_nodes.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode != 0 and "not 2" in done.stderr


def test_diode_element_on_unknown_model_fails():
    done = run(os.path.join(CASES, "monitor_diode_element_own_model.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode != 0 and "own_junction" not in done.stdout and "diode" in done.stderr


def test_unsaved_node_fails():
    done = run(os.path.join(CASES, "monitor_missing_node.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode != 0 and "nowhere" in done.stderr


def test_kit_cells_reported_apart():
    done = run(os.path.join(CASES, "monitor_kit_cell.sp"), os.path.join(CASES, "monitor_stress.raw.txt"))
    assert done.returncode == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    assert values["lv_max_v"] == pytest.approx(2.5, abs=1e-3)
    assert values["lv_analog_max_v"] == pytest.approx(0.45, abs=1e-3)
    assert values["fwd_analog_max_v"] == pytest.approx(0.45, abs=1e-3)
