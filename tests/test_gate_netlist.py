import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def run(json_name, tmp_path, *extra):
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gate_netlist.py"), os.path.join(CASES, json_name),
                           os.path.join(CASES, "gate_kit.spice"), str(output), "--top", "top", *extra], capture_output=True, text=True)
    return done, output.read_text().splitlines() if output.exists() else []


def test_pins_follow_the_kit_order(tmp_path):
    done, lines = run("gate_two_cells.json", tmp_path)
    assert done.returncode == 0
    assert ".subckt top IN BUS0 BUS1 OUT LVDD GND" in lines
    assert "xabc_1 IN BUS1 GND GND LVDD LVDD n6 sky130_fd_sc_hd__nand2_1" in lines
    assert "xinverter n6 GND GND LVDD LVDD OUT sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends"


def test_constant_fails(tmp_path):
    done, lines = run("gate_constant.json", tmp_path)
    assert done.returncode != 0 and "constant" in done.stderr and not lines


def test_ports_sharing_a_net_fail(tmp_path):
    done, lines = run("gate_shared_port.json", tmp_path)
    assert done.returncode != 0 and "OUT and COPY" in done.stderr and not lines


def test_unknown_cell_fails(tmp_path):
    done, lines = run("gate_unknown_cell.json", tmp_path)
    assert done.returncode != 0 and "buf_8" in done.stderr and not lines


def test_garbled_json_fails(tmp_path):
    done, lines = run("gate_garbled.json", tmp_path)
    assert done.returncode != 0 and not lines


def test_unused_output_gets_its_own_net(tmp_path):
    done, lines = run("gate_open_output.json", tmp_path)
    assert done.returncode == 0
    assert any(line.startswith("xinverter n6 GND GND LVDD LVDD unused_") for line in lines)


def test_open_input_fails(tmp_path):
    done, lines = run("gate_open_input.json", tmp_path)
    assert done.returncode != 0 and "pin A" in done.stderr and not lines


def test_liberty_names_the_unused_output(tmp_path):
    done, lines = run("gate_open_output_no_direction.json", tmp_path, "--liberty", os.path.join(CASES, "gate_kit.lib"))
    assert done.returncode == 0
    assert any(line.startswith("xinverter n6 GND GND LVDD LVDD unused_") for line in lines)


def test_unknown_direction_without_liberty_fails(tmp_path):
    done, lines = run("gate_open_output_no_direction.json", tmp_path)
    assert done.returncode != 0 and "pin Y" in done.stderr and not lines
