#!/usr/bin/env python3
"""Block runs at the corner, the channel model on one case, and the same case on transistors."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as chz  # noqa: E402

ROOT = chz.ROOT
RTL = ["rtl/stim_ctrl.sv", "rtl/stim_test.sv", "rtl/stim_logic.sv"]
CHANNEL = ["cells/stim_channel.spice"]
# The pulse runs drive TEST, TCLK and SCAN_EN low and simulate the logic synthesised with them tied low, which the
# Makefile proves equal to the whole netlist; the production test simulates the whole netlist. Both run in Icarus
# between kit cells (tools/cosim_netlist.py). The pulse runs the logic in zero time, as the exits do: with the cells'
# delays it stopped on a time reversal in Icarus at three corners of the CI run.
PULSE_LOGIC = "build/logic/stim_logic_pulse_zero_cosim.spice"
TEST_LOGIC = "build/logic/stim_logic_cosim.spice"
COSIM_PROGRAM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')

# The series-RC electrode scaled ten times in time: 1 kOhm + 3.3 nF with 10 us phases sees the voltages of
# 1 kOhm + 33 nF with 100 us phases.
PULSE = {"electrode_r": 1.0e3, "electrode_c": 3.3e-9, "phase_ns": 10000.0, "interphase_ns": 1000.0,
         "short_ns": 20000.0, "code": 15, "polarity": 0}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_HVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise chz.CharacteriseError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


# BLOCK RUNS
def header_at(env, hvdd):
    """The corner's header, with HVDD set to hvdd where a run needs its own."""
    if hvdd is None:
        return env["SIGNOFF_HEADER"]
    with open(env["SIGNOFF_HEADER"]) as file:
        text = file.read()
    text, found = re.subn(r"^\.param hvdd=.*$", f".param hvdd={hvdd:g}", text, flags=re.MULTILINE)
    if found != 1:
        raise chz.CharacteriseError("the corner's header does not set hvdd once")
    path = os.path.join(env["SIGNOFF_DIR"], f"header_hvdd_{hvdd:g}.spice")
    with open(path, "w") as file:
        file.write(text)
    return path


def block_runs(env, dummy, hvdd=None):
    """Run every block deck at the corner, HVDD at the corner's or at hvdd, and return the parameter file."""
    folder = env["SIGNOFF_DIR"]
    header, netlist = header_at(env, hvdd), env["SIGNOFF_NETLIST"]
    common = os.path.join(chz.BLOCKS, "common.sp")
    half = float(env["SIGNOFF_VDD"]) / 2
    parameters = {"hvdd": float(env["SIGNOFF_HVDD"]) if hvdd is None else hvdd}

    # DAC path
    deck = chz.write_deck(folder, "dac_path", "DAC path against the DAC-side terminal", [common, os.path.join(chz.BLOCKS, "dac_path.sp")],
                          header, netlist)
    chz.run_ngspice(deck, folder)
    names = ["v-sweep", "sink", "v(cmp)", "v(dx)", "v(dt)"]
    sweep_full = chz.read_columns(os.path.join(folder, "dac_path_15.txt"), names)
    sweep_one = chz.read_columns(os.path.join(folder, "dac_path_1.txt"), names)
    parameters.update(chz.path_parameters(sweep_full, sweep_one, half))
    table = chz.current_table(sweep_full["v(dx)"], sweep_full["sink"], sweep_one["v(dx)"], sweep_one["sink"])

    # capacitance at DT and DX
    deck = chz.write_deck(folder, "caps", "Capacitance at DT and DX", [common, os.path.join(chz.BLOCKS, "caps.sp")], header, netlist)
    parameters.update(chz.figures(chz.run_ngspice(deck, folder), ["dt_c", "dx_c"]))

    # switch and DAC timing
    deck = chz.write_deck(folder, "switches", "Switch and DAC timing", [common, os.path.join(chz.BLOCKS, "switches.sp")], header, netlist)
    names = ["high_r", "high_on_ns", "high_off_ns", "on_rise_ns", "on_fall_ns", "ground_r", "ground_off_ns", "ground_on_ns",
             "gon_fall_ns", "gon_rise_ns", "dac_on_ns", "path_off_ns", "path_on_ns"]
    parameters.update(chz.figures(chz.run_ngspice(deck, folder), names))
    deck = chz.write_deck(folder, "bias", "DAC bias at the start of phase 1", [common, os.path.join(chz.BLOCKS, "bias.sp")], header, netlist)
    parameters.update(chz.figures(chz.run_ngspice(deck, folder), ["bias_on_ns"]))

    # comparator delay
    deck = chz.write_deck(folder, "comp_delay", "Comparator delay", [common, os.path.join(chz.BLOCKS, "comp_delay.sp")], header, netlist,
                          [f".csparam vt={parameters['cmp_vt']:.6g}"])
    delays = chz.figures(chz.run_ngspice(deck, folder), ["cmp_rise15_ns", "cmp_fall15_ns", "cmp_rise1_ns", "cmp_fall1_ns"])
    parameters["cmp_rise15_ns"] = delays["cmp_rise15_ns"]
    parameters["cmp_rise1_ns"] = delays["cmp_rise1_ns"]
    parameters["cmp_fall_ns"] = delays["cmp_fall15_ns"]

    # dummy electrode
    if dummy:
        deck = chz.write_deck(folder, "dummy", "Dummy electrode", [common, os.path.join(chz.BLOCKS, "dummy.sp")], header, netlist)
        dummy = chz.figures(chz.run_ngspice(deck, folder), ["dummy_r", "dummy_c", "tl_total_c", "test_ground_r", "test_path_r"])
        dummy["tl_c"] = dummy.pop("tl_total_c") - dummy["dummy_c"]
        parameters.update(dummy)

    for name, value in parameters.items():
        if value != value or (name.endswith(("_r", "_c")) and value <= 0):
            raise chz.CharacteriseError(f"block runs gave {name} = {value}")
    path = os.path.join(folder, "model_parameters.txt")
    chz.write_parameters(path, parameters, table)
    return path, parameters


# MODEL
def compile_model(folder, top):
    """Compile the RTL, the model and the bench top into folder; return the program's path."""
    program = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(ROOT, path) for path in RTL] + [os.path.join(ROOT, "model", "stim_channel_model.sv"),
                                                            os.path.join(ROOT, "model", f"{top}.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", program, *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise chz.CharacteriseError(f"iverilog: {done.stderr.strip()}")
    return program


def run_model(env, top, parameters, plusargs, names):
    folder = env["SIGNOFF_DIR"]
    program = compile_model(folder, top)
    arguments = [f"+parameters={parameters}"] + [f"+{key}" if value is None else f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"fatal|error", done.stdout + done.stderr, re.IGNORECASE):
        raise chz.CharacteriseError(f"{top}: the model run failed (see {top}.log)")
    return chz.figures(done.stdout, names)


# TRANSISTORS
def logic_lines(logic, folder):
    """The logic's subcircuit, its Icarus program linked into the run's folder.

    ngspice lowers the case of a path in sim_args, so the deck names a link of its own there."""
    with open(os.path.join(ROOT, logic)) as file:
        text = file.read()

    def link(match):
        program = os.path.join(ROOT, match[2])
        if not os.path.isfile(program):
            raise chz.CharacteriseError(f"{logic}: no Icarus program {match[2]} (make logic)")
        name = "cosim_" + re.sub(r"[^a-z0-9_.]", "_", os.path.basename(program).lower())
        place = os.path.join(folder, name)
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(program, place)
        return f"{match[1]}./{name}{match[3]}"

    return COSIM_PROGRAM.sub(link, text).splitlines()


def channel_lines(logic, folder):
    """The logic and the channel's own subcircuit without its includes, whose blocks come from the run's netlist."""
    lines = logic_lines(logic, folder)
    for path in CHANNEL:
        with open(os.path.join(ROOT, path)) as file:
            lines += [line.rstrip("\n") for line in file if not line.lower().startswith(".include")]
    return lines


def deck_body(path, folder):
    """A channel deck without its title, models, includes, corner parameters and end, for the run's own header."""
    with open(os.path.join(ROOT, path)) as file:
        lines = file.read().splitlines()[1:]
    kept = [line for line in lines
            if not re.match(r"\s*\.(lib|include|end)\b", line, re.IGNORECASE) and not re.match(r"\s*\.param\s+vdd\s*=", line)]
    body = os.path.join(folder, os.path.basename(path) + ".body")
    with open(body, "w") as file:
        file.write("\n".join(kept) + "\n")
    return body


def run_transistors(env, name, deck_path, names, logic):
    folder = env["SIGNOFF_DIR"]
    deck = chz.write_deck(folder, name, "Whole channel on transistors", [deck_body(deck_path, folder)], env["SIGNOFF_HEADER"],
                          env["SIGNOFF_NETLIST"], channel_lines(logic, folder))
    return chz.figures(chz.run_ngspice(deck, folder), names)


def model_bench(env):
    parameters, _ = block_runs(env, dummy=True)
    model = run_model(env, "stim_pulse_bench", parameters, PULSE, ["q1_nc", "q2_nc", "fire_v", "fired"])
    transistors = run_transistors(env, "pulse_scaled", "model/pulse_scaled.sp", ["q1_nc", "q2_nc", "fire_v"], PULSE_LOGIC)
    print(f"model_q1_nc = {model['q1_nc']:.4f}")
    print(f"model_q2_nc = {model['q2_nc']:.4f}")
    print(f"model_fire_v = {model['fire_v']:.4f}")
    print(f"q1_nc = {transistors['q1_nc']:.4f}")
    print(f"q2_nc = {transistors['q2_nc']:.4f}")
    print(f"fire_v = {transistors['fire_v']:.4f}")
    if model["fired"] != 1:
        raise chz.CharacteriseError("the model's comparator never fired in phase 2")
    error = chz.worse_error_pct([model["q1_nc"], model["q2_nc"]], [transistors["q1_nc"], transistors["q2_nc"]])
    print(f"q_err_pct = {error:.4f}")


# The production test runs at HVDD 9.0 V at every corner.
TEST_HVDD = 9.0


def testmode_bench(env):
    parameters, values = block_runs(env, dummy=True, hvdd=TEST_HVDD)
    model = run_model(env, "stim_test_bench", parameters, {"no_electrode": None}, ["count", "fired"])
    print(f"dummy_kohm = {values['dummy_r'] / 1e3:.3f}")
    print(f"dummy_pf = {values['dummy_c'] * 1e12:.3f}")
    print(f"test_ground_ohm = {values['test_ground_r']:.1f}")
    print(f"threshold_v = {values['cmp_vt']:.4f}")
    transistors = run_transistors(env, "testmode_channel", "benches/testmode_channel.sp", ["count", "fired", "fire_us"], TEST_LOGIC)
    print(f"model_count = {model['count']:.0f}")
    print(f"model_fired = {model['fired']:.0f}")
    print(f"count = {transistors['count']:.0f}")
    print(f"fired = {transistors['fired']:.0f}")
    print(f"fire_us = {transistors['fire_us']:.4f}")
    print(f"count_err = {abs(model['count'] - transistors['count']):.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "testmode"])
    args = parser.parse_args(argv)
    try:
        env = environment()
        if args.bench == "model":
            model_bench(env)
        else:
            testmode_bench(env)
    except chz.CharacteriseError as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
