import json
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
TOOL = os.path.join(ROOT, "tools", "cosim_netlist.py")


def run(tmp_path, json_path=None, lib="cosim_kit.lib", gate_spice="cosim_two_cells.spice", kit_verilog="cosim_kit.v", extra=()):
    out = {name: tmp_path / name for name in ("top_cosim.v", "top_cosim.vvp", "top_cosim.spice")}
    done = subprocess.run([sys.executable, TOOL, str(json_path or os.path.join(CASES, "cosim_two_cells.json")),
                           os.path.join(CASES, "cosim_kit.spice"), os.path.join(CASES, lib), "--top", "top",
                           "--gate-spice", os.path.join(CASES, gate_spice), "--kit-verilog", os.path.join(CASES, kit_verilog),
                           "--program", str(out["top_cosim.vvp"]), "--program-in-deck", "./top_cosim.vvp",
                           "--verilog", str(out["top_cosim.v"]), "--spice", str(out["top_cosim.spice"]), *extra],
                          capture_output=True, text=True)
    texts = {name: path.read_text() if path.exists() and name.endswith((".v", ".spice")) else None for name, path in out.items()}
    return done, texts, out


def reversed_outputs(tmp_path):
    """The case with its two outputs in the other order, in ports and in the gate SPICE."""
    with open(os.path.join(CASES, "cosim_two_cells.json")) as file:
        netlist = json.load(file)
    ports = netlist["modules"]["top"]["ports"]
    netlist["modules"]["top"]["ports"] = {name: ports[name] for name in ("IN", "BUS", "SPARE", "AND", "OUT")}
    path = tmp_path / "reversed.json"
    path.write_text(json.dumps(netlist))
    gate = tmp_path / "reversed.spice"
    gate.write_text(".subckt top IN BUS0 BUS1 SPARE AND OUT LVDD GND\n.ends\n")
    return path, gate


def test_loads_follow_the_liberty(tmp_path):
    done, texts, out = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = texts["top_cosim.spice"].splitlines()
    assert ".subckt top IN BUS0 BUS1 SPARE OUT AND LVDD GND" in lines
    # IN: nand2 A 2 fF and inv A 1.5 fF, less the receiver's own 1 fF; BUS0: inv A; BUS1: nand2 B
    assert "cload_in IN GND 2.500f" in lines
    assert "cload_bus0 BUS0 GND 0.500f" in lines
    assert "cload_bus1 BUS1 GND 3.000f" in lines
    # OUT also drives the inverter inside the logic; AND drives nothing
    assert "cload_out OUT GND 1.500f" in lines
    assert not any(line.startswith("cload_and ") for line in lines)
    assert "xreceiver_in IN GND GND LVDD LVDD received_in sky130_fd_sc_hd__buf_1" in lines
    assert "xdriver_out drive_out GND GND LVDD LVDD OUT sky130_fd_sc_hd__buf_1" in lines
    # SPARE reaches no cell: no receiver, and out of the vector
    assert "xreceiver_spare" not in texts["top_cosim.spice"] and "logic_in_spare" not in texts["top_cosim.spice"]
    assert out["top_cosim.vvp"].exists()


def test_cell_delays_follow_the_liberty(tmp_path):
    done, texts, _ = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = texts["top_cosim.v"].splitlines()
    # nand2 into 1.5 fF at 50 ps: the larger of the rise of its B arc and the fall of its A arc
    assert "  assign #0.314 n5 = n5_cell;" in lines
    # the inverters drive nothing: held at the table's first load
    assert "  assign #0.034 n6 = n6_cell;" in lines
    assert any(line.startswith("  sky130_fd_sc_hd__nand2_1 cell0 (.A(n2), .B(n4), .Y(n5_cell));") for line in lines)


def test_zero_scale_runs_the_logic_in_zero_time(tmp_path):
    done, texts, _ = run(tmp_path, extra=["--delay-scale", "0"])
    assert done.returncode == 0, done.stderr
    lines = texts["top_cosim.v"].splitlines()
    assert "  assign n5 = n5_cell;" in lines and not any("assign #" in line for line in lines)


def test_vectors_keep_port_order(tmp_path):
    done, texts, _ = run(tmp_path)
    assert done.returncode == 0, done.stderr
    verilog = texts["top_cosim.v"]
    assert "module stim_logic_cosim (input [0:2] in, output [0:1] out);" in verilog
    assert ".IN(applied[0])" in verilog and ".BUS({applied[2], applied[1]})" in verilog and ".SPARE()" in verilog
    assert ".OUT(result[0])" in verilog and ".AND(result[1])" in verilog
    assert verilog.startswith("`timescale")
    spice = texts["top_cosim.spice"]
    assert "alogic [logic_in_in logic_in_bus0 logic_in_bus1] [logic_out_out logic_out_and] logic" in spice


def test_outputs_high_at_rest_return_inverted(tmp_path):
    # with every input low, OUT = nand(0, 0) is high and AND low
    done, texts, _ = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "localparam [0:1] REST = 2'b10;" in texts["top_cosim.v"]
    spice = texts["top_cosim.spice"]
    assert "abridge_out_inverted [logic_out_out] [%vd(drive_out GND)] logic_out_inverted" in spice
    assert "abridge_out [logic_out_and] [%vd(drive_and GND)] logic_out" in spice


def test_rest_follows_the_outputs_in_the_other_order(tmp_path):
    json_path, gate = reversed_outputs(tmp_path)
    done, texts, _ = run(tmp_path, json_path=json_path, gate_spice=str(gate))
    assert done.returncode == 0, done.stderr
    assert "localparam [0:1] REST = 2'b01;" in texts["top_cosim.v"]
    spice = texts["top_cosim.spice"]
    assert "abridge_out_inverted [logic_out_out] [%vd(drive_out GND)] logic_out_inverted" in spice
    assert "abridge_out [logic_out_and] [%vd(drive_and GND)] logic_out" in spice


def test_ngspice_runs_the_logic_with_its_delay(tmp_path):
    done, texts, _ = run(tmp_path)
    assert done.returncode == 0, done.stderr
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "cosim case", ".param vdd=1.8", ".include top_cosim.spice", f".include {os.path.join(CASES, 'cosim_kit.spice')}",
        "vlvdd lvdd 0 {vdd}", "vin in 0 pwl(0 0 10n 0 10.1n 1.8)", "vbus0 bus0 0 0",
        "vbus1 bus1 0 pwl(0 0 20n 0 20.1n 1.8)", "rspare spare 0 1k",
        "xtop in bus0 bus1 spare out and lvdd 0 top", ".tran 1p 40n 0 5p",
        ".control", "run", "let out_start = out[0]", "let and_start = and[0]",
        "meas tran out_fall when v(out)=0.9 fall=1", "meas tran and_rise when v(and)=0.9 rise=1",
        "meas tran out_rises when v(out)=0.9 rise=1",
        "print out_start and_start", ".endc", ".end"]) + "\n")
    ran = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, log
    assert not re.search(r"impossible delay|time reversal|behind vtime|Timestep too small", log), log
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", log))
    # the operating point holds the logic at rest: OUT high through the inverting bridge
    assert abs(float(values["out_start"]) - 1.8) < 1e-3 and abs(float(values["and_start"])) < 1e-3
    # BUS1 crosses 0.9 V at 20.05 ns; the logic adds 1 ps, the nand's 314 ps, d_cosim's 200 to 300 ps (a third less
    # where it cuts the analog step back) and half a 50 ps ramp; AND follows through the inverter's 34 ps
    assert 20.590e-9 < float(values["out_fall"]) < 20.695e-9
    assert 20.625e-9 < float(values["and_rise"]) < 20.730e-9
    assert "out_rises" not in values


def test_a_settled_follow_is_kept(tmp_path):
    # IN reads OUT at rest: OUT = nand(IN, 0) stays high
    done, texts, _ = run(tmp_path, extra=["--follow", "IN=OUT"])
    assert done.returncode == 0, done.stderr
    assert "localparam [0:1] REST = 2'b10;" in texts["top_cosim.v"]


@pytest.mark.parametrize("follow, message", [
    (["--follow", "IN=OUT", "--follow", "BUS1=OUT"], "do not settle"),
    (["--follow", "SPARE=OUT"], "cannot follow"),
    (["--follow", "IN=NOTHING"], "cannot follow"),
    (["--delay-scale", "-1"], "outside 0 to 10"),
])
def test_bad_follow_fails(tmp_path, follow, message):
    done, texts, out = run(tmp_path, extra=follow)
    assert done.returncode != 0
    assert message in done.stderr
    assert not any(path.exists() for path in out.values())


@pytest.mark.parametrize("case, message", [
    ("garbled", "cosim_netlist:"),
    ("no_unit", "capacitive_load_unit"),
    ("unknown_cell", "does not define"),
    ("ports", "ports differ"),
    ("wide", "at most 32"),
    ("missing", "No such file"),
])
def test_bad_inputs_fail(tmp_path, case, message):
    json_path, lib, gate = None, "cosim_kit.lib", "cosim_two_cells.spice"
    if case == "garbled":
        json_path = tmp_path / "garbled.json"
        json_path.write_text('{"modules": {"top": {"ports": ')
    elif case == "no_unit":
        lib = str(tmp_path / "no_unit.lib")
        with open(os.path.join(CASES, "cosim_kit.lib")) as file:
            text = file.read()
        open(lib, "w").write(re.sub(r"(?m)^\s*capacitive_load_unit.*\n", "", text))
    elif case == "unknown_cell":
        with open(os.path.join(CASES, "cosim_two_cells.json")) as file:
            netlist = json.load(file)
        netlist["modules"]["top"]["cells"]["inverter"]["type"] = "sky130_fd_sc_hd__inv_8"
        json_path = tmp_path / "unknown.json"
        json_path.write_text(json.dumps(netlist))
    elif case == "ports":
        gate = str(tmp_path / "ports.spice")
        open(gate, "w").write(".subckt top IN BUS1 BUS0 SPARE OUT AND LVDD GND\n.ends\n")
    elif case == "wide":
        with open(os.path.join(CASES, "cosim_two_cells.json")) as file:
            netlist = json.load(file)
        module = netlist["modules"]["top"]
        module["ports"]["WIDE"] = {"direction": "input", "bits": list(range(100, 132))}
        for index in range(32):
            module["cells"][f"load{index}"] = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [100 + index], "Y": [200 + index]}}
        json_path = tmp_path / "wide.json"
        json_path.write_text(json.dumps(netlist))
    elif case == "missing":
        json_path = tmp_path / "absent.json"
    done, texts, out = run(tmp_path, json_path=json_path, lib=lib, gate_spice=gate)
    assert done.returncode != 0
    assert message in done.stderr
    assert not any(path.exists() for path in out.values())
