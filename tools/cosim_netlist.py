#!/usr/bin/env python3
"""Write the logic as an Icarus program and a SPICE subcircuit that runs it event-driven between kit cells."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

from gate_netlist import NetlistError, kit_ports, port_list

POWER = {"VPWR": "LVDD", "VPB": "LVDD", "VGND": "GND", "VNB": "GND"}
BUFFER = "sky130_fd_sc_hd__buf_1"
WRAPPER = "stim_logic_cosim"
PROBE = "stim_logic_rest"

# The Icarus interface of ngspice packs each port into one 32-bit word.
MOST_BITS = 32

# Bridge settings: thresholds at half the supply on full-swing kit-cell edges, 1 ps into the logic, and a 50 ps ramp
# into each driving cell, about a _1 cell's own output slew at a light load.
BRIDGE_DELAY = "1p"
RAMP = "50p"

# Each cell's output in Icarus follows its inputs by the typical Liberty's delay at its load and this input slew (ns).
SLEW = 0.05

# The wrapper holds the outputs at their rest levels for this long (ns), while the delayed nets settle.
SETTLE = 5

# d_cosim holds each output back this long. An output that Icarus schedules after its cause may reach ngspice behind
# the analog time; d_cosim then cuts the analog step back to a third of this delay after the output, and 33 ps there
# still failed in the production test (doc/failures/cosim-time-reversal.md).
LOGIC_DELAY = "300p"


# LIBERTY
def liberty_units(text):
    match = re.search(r"capacitive_load_unit\s*\(\s*([-+\d.eE]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not match:
        raise NetlistError("the Liberty file gives no capacitive_load_unit")
    scale = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}.get(match[2].lower())
    if scale is None:
        raise NetlistError(f"the Liberty file's capacitive_load_unit is in {match[2]}")
    return float(match[1]) * scale


def input_capacitance(text):
    """{cell: {input pin: capacitance in farads}} from a Liberty file."""
    unit = liberty_units(text)
    found = {}
    for cell in re.finditer(r"(?s)\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bcell\s*\(|\Z)", text):
        pins = {}
        for pin in re.finditer(r"(?s)\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*)", cell[2]):
            if not re.search(r"\bdirection\s*:\s*\"?input\b", pin[2]):
                continue
            # A scan cell's test_cell group names its pins again, without capacitance.
            value = re.search(r"\bcapacitance\s*:\s*([-+\d.eE]+)\s*;", pin[2])
            if value:
                pins.setdefault(pin[1], float(value[1]) * unit)
        found[cell[1].lower()] = pins
    return found


def liberty_delays(text):
    """{cell: (rise tables, fall tables)} from a Liberty file; a table is (slews, loads, values), in its own units."""
    found = {}
    number = r"[-+\d.eE]+"
    for cell in re.finditer(r"(?s)\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bcell\s*\(|\Z)", text):
        tables = {"rise": [], "fall": []}
        for table in re.finditer(r"\bcell_(rise|fall)\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*\"([^\"]*)\"\s*\)\s*;"
                                 r"\s*index_2\s*\(\s*\"([^\"]*)\"\s*\)\s*;\s*values\s*\(([^)]*)\)", cell[2]):
            slews = [float(value) for value in re.findall(number, table[2])]
            loads = [float(value) for value in re.findall(number, table[3])]
            rows = [[float(value) for value in re.findall(number, row)] for row in re.findall(r"\"([^\"]*)\"", table[4])]
            if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                raise NetlistError(f"a cell_{table[1]} table of {cell[1]} does not match its indexes")
            tables[table[1]].append((slews, loads, rows))
        found[cell[1].lower()] = (tables["rise"], tables["fall"])
    return found


def interpolate(points, values, x):
    """Piecewise-linear in x over ascending points, held at the ends."""
    if x <= points[0]:
        return values[0]
    for index in range(1, len(points)):
        if x <= points[index]:
            share = (x - points[index - 1]) / (points[index] - points[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def table_delay(tables, slew, load):
    """The largest delay of the tables at this input slew and load; 0 for a cell with none (a tie cell)."""
    found = 0.0
    for slews, loads, rows in tables:
        column = [interpolate(loads, row, load) for row in rows]
        found = max(found, interpolate(slews, column, slew))
    return found


# NETLIST
def port_bits(module):
    """(SPICE name, direction, net bit, Verilog port, index) of every port bit, in port order."""
    bits = []
    names = iter(port_list(module))
    for port, info in module["ports"].items():
        if info.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port} is {info.get('direction')}; the wrapper takes inputs and outputs only")
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant {bit}; map constants to tie cells first")
            bits.append((next(names), info["direction"], bit, port, index))
    return bits


def loads(module, capacitance):
    """{net bit: summed input capacitance of the cell pins on it} and {net bit: number of cell inputs on it}."""
    total, count = {}, {}
    for name, cell in module["cells"].items():
        kind = cell["type"].lower()
        if kind not in capacitance:
            raise NetlistError(f"cell {name} is a {cell['type']}, which the Liberty file does not define")
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if directions.get(pin, "input" if pin in capacitance[kind] else "output") != "input":
                continue
            if pin not in capacitance[kind]:
                raise NetlistError(f"pin {pin} of cell {name} ({cell['type']}) has no input capacitance in the Liberty file")
            for bit in bits:
                total[bit] = total.get(bit, 0.0) + capacitance[kind][pin]
                count[bit] = count.get(bit, 0) + 1
    return total, count


def spice_name(name):
    return re.sub(r"_+", "_", re.sub(r"\W", "_", name)).strip("_").lower()


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def femtofarads(value):
    return f"{value * 1e15:.3f}f"


def plan(netlist, liberty, top, delay_scale=1.0):
    """The module, its bridged inputs and outputs, and the load on every net, checked for the bridges."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"the JSON netlist has no module {top}")
    capacitance = input_capacitance(liberty)
    if BUFFER not in capacitance or "A" not in capacitance[BUFFER]:
        raise NetlistError(f"the Liberty file gives no input capacitance for {BUFFER}")
    bits = port_bits(module)
    total, count = loads(module, capacitance)

    # Inputs that reach no cell get no receiver, as in the gate netlist, and stay out of the vector.
    inputs = [bit for bit in bits if bit[1] == "input" and count.get(bit[2])]
    outputs = [bit for bit in bits if bit[1] == "output"]
    for kind, group in (("inputs", inputs), ("outputs", outputs)):
        if not group:
            raise NetlistError(f"the module {top} has no {kind} to bridge")
        if len(group) > MOST_BITS:
            raise NetlistError(f"{len(group)} {kind}: the Icarus interface takes at most {MOST_BITS} in one vector")
    labels = [spice_name(bit[0]) for bit in inputs + outputs]
    if len(set(labels)) != len(labels):
        raise NetlistError("two ports give the same SPICE label: " + ", ".join(sorted({x for x in labels if labels.count(x) > 1})))
    if len({bit[2] for bit in outputs}) != len(outputs):
        raise NetlistError("two output ports share one net; give each a driver of its own")
    if not re.search(r"time_unit\s*:\s*\"?1ns\"?\s*;", liberty):
        raise NetlistError("the Liberty file's time_unit is not 1ns")
    delays = liberty_delays(liberty)
    return {"top": top, "module": module, "inputs": inputs, "outputs": outputs, "load": total,
            "own": capacitance[BUFFER]["A"], "delays": delays, "unit": liberty_units(liberty), "delay_scale": delay_scale}


def timed_netlist(design):
    """The gate netlist as Verilog, each cell's outputs delayed by its Liberty delay at the load on them."""
    module, top = design["module"], design["top"]
    declarations, body = [], []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        declarations.append(f"  {info['direction']} {f'[{width - 1}:0] ' if width > 1 else ''}{verilog_name(port)};")
        for index, bit in enumerate(info["bits"]):
            end = f"{verilog_name(port)}{f'[{index}]' if width > 1 else ''}"
            body.append(f"  assign n{bit} = {end};" if info["direction"] == "input" else f"  assign {end} = n{bit};")
    nets = sorted({bit for info in module["ports"].values() for bit in info["bits"]}
                  | {bit for cell in module["cells"].values() for bits in cell["connections"].values() for bit in bits
                     if not isinstance(bit, str)})
    declarations += [f"  wire n{bit};" for bit in nets]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"].lower()
        if kind not in design["delays"]:
            raise NetlistError(f"cell {name} is a {cell['type']}, which the Liberty file does not define")
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {name} has no port directions in the JSON netlist")
        pins = []
        for pin, bits in sorted(cell["connections"].items()):
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in "01":
                    raise NetlistError(f"pin {pin} of cell {name} is tied to {bit}")
                pins.append(f".{pin}(1'b{bit})")
            elif directions.get(pin) == "output":
                rise, fall = (table_delay(tables, SLEW, design["load"].get(bit, 0.0) / design["unit"]) * design["delay_scale"]
                              for tables in design["delays"][kind])
                declarations.append(f"  wire n{bit}_cell;")
                pins.append(f".{pin}(n{bit}_cell)")
                # One delay for both edges: with two, a change passes through unknown, which the bridge would see.
                delay = round(max(rise, fall), 3)
                body.append(f"  assign {f'#{delay:.3f} ' if delay else ''}n{bit} = n{bit}_cell;")
            else:
                pins.append(f".{pin}(n{bit})")
        body.append(f"  {cell['type']} cell{index} ({', '.join(pins)});")
    ports = ", ".join(verilog_name(port) for port in module["ports"])
    return "\n".join(["`timescale 1ns / 1ps", "", f"module {verilog_name(top)} ({ports});", *declarations, "", *body,
                      "endmodule", ""])


# WRAPPER
def wrapper(design, rest):
    """The timed netlist and the wrapper: one input and one output vector; outputs high at rest leave it inverted
    (see spice)."""
    inputs, outputs = design["inputs"], design["outputs"]
    connections = {}
    for vector, group in (("applied", inputs), ("result", outputs)):
        for position, (_, _, _, port, index) in enumerate(group):
            connections.setdefault(port, {})[index] = f"{vector}[{position}]"
    ports = []
    for port, info in design["module"]["ports"].items():
        wires = [connections.get(port, {}).get(index) for index in range(len(info["bits"]))]
        if all(wire is None for wire in wires):
            ports.append(f"    .{verilog_name(port)}()")
        elif len(wires) == 1:
            ports.append(f"    .{verilog_name(port)}({wires[0]})")
        else:
            if None in wires:
                raise NetlistError(f"port {port} reaches cells with some of its bits only")
            ports.append(f"    .{verilog_name(port)}({{{', '.join(reversed(wires))}}})")
    width = len(outputs)
    lines = [timed_netlist(design),
             f"module {WRAPPER} (input [0:{len(inputs) - 1}] in, output [0:{width - 1}] out);",
             f"  localparam [0:{width - 1}] REST = {width}'b{''.join(str(bit) for bit in rest)};",
             f"  wire [0:{width - 1}] result;",
             f"  wire [0:{len(inputs) - 1}] applied;", "",
             f"  {verilog_name(design['top'])} gates (", ",\n".join(ports), "  );", "",
             "  // Every delayed net starts unknown, and a loop of gates stays so unless its inputs force it: the logic sees",
             "  // every input low at first, and the outputs hold their rest levels until the nets have settled.",
             "  reg started = 1'b0, settled = 1'b0;", f"  initial #{SETTLE / 2} started = 1'b1;", f"  initial #{SETTLE} settled = 1'b1;", "",
             f"  assign applied = started ? in : {len(inputs)}'b0;",
             f"  assign out = settled ? result ^ REST : {width}'b0;", "endmodule"]
    return "\n".join(lines) + "\n"


def probe(design, follow):
    """A bench that holds every input low, so the logic sits in reset, with each input in follow copying its output
    every nanosecond once that is known, and prints the outputs three times."""
    inputs = [bit[0] for bit in design["inputs"]]
    outputs = [bit[0] for bit in design["outputs"]]
    copies = []
    for source, target in follow.items():
        if source not in inputs or target not in outputs:
            raise NetlistError(f"the rest state cannot follow {target} into {source}: no such bridged input and output")
        position = outputs.index(target)
        copies.append(f"if (out[{position}] !== 1'bx) in[{inputs.index(source)}] = out[{position}];")
    lines = ["`timescale 1ns / 1ps", "", f"module {PROBE};", f"  reg [0:{len(inputs) - 1}] in = 0;",
             f"  wire [0:{len(outputs) - 1}] out;", f"  {WRAPPER} wrapped (.in(in), .out(out));", ""]
    if copies:
        lines += ["  always begin", "    #1;", *(f"    {copy}" for copy in copies), "  end", ""]
    lines += ["  initial begin", "    #100.5 $display(\"rest %b\", out);", "    #1 $display(\"rest %b\", out);",
              "    #49 $display(\"rest %b\", out);", "    $finish;",
              "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def compile_program(sources, top, program, defines):
    done = subprocess.run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-s", top, "-o", program, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"iverilog: {(done.stderr or done.stdout).strip()[:2000]}")


def rest_outputs(design, sources, defines, follow):
    """Each output's level at rest, from the logic in Icarus: every input low but those that follow an output."""
    with tempfile.TemporaryDirectory() as folder:
        unset = os.path.join(folder, "wrapper.v")
        bench = os.path.join(folder, "probe.v")
        with open(unset, "w") as file:
            file.write(wrapper(design, [0] * len(design["outputs"])))
        with open(bench, "w") as file:
            file.write(probe(design, follow))
        program = os.path.join(folder, "probe.vvp")
        compile_program([*sources, unset, bench], PROBE, program, defines)
        done = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    found = re.findall(r"(?m)^rest ([01xz]+)$", done.stdout)
    if done.returncode != 0 or len(found) != 3 or any(len(vector) != len(design["outputs"]) for vector in found):
        raise NetlistError(f"the rest probe printed no output vector: {(done.stdout + done.stderr).strip()[:500]}")
    if len(set(found)) != 1:
        raise NetlistError("the outputs do not settle at rest: " + ", then ".join(found))
    found = found[:1]
    if set(found[0]) - {"0", "1"}:
        names = [bit[0] for bit, level in zip(design["outputs"], found[0]) if level not in "01"]
        raise NetlistError("outputs unknown with every input low: " + ", ".join(names))
    return [int(level) for level in found[0]]


# SUBCIRCUIT
def spice(design, kit_spice, program, rest):
    """The subcircuit: receivers, bridges, the d_cosim device and drivers.

    ngspice's Icarus interface reports the logic's outputs only from the first time step, so the operating point sees
    every output low. Outputs that are high at rest therefore leave the wrapper inverted and come back through an
    inverting bridge, and the operating point starts the channel with its logic in reset, as the kit cells did."""
    library = kit_ports(kit_spice)
    if BUFFER not in library:
        raise NetlistError(f"the kit's SPICE library does not define {BUFFER}")

    def cell(instance, a, x):
        pins = [POWER.get(pin) or {"A": a, "X": x}.get(pin) for pin in library[BUFFER]]
        if None in pins:
            raise NetlistError(f"{BUFFER} has pins other than A, X and its supplies")
        return f"{instance} {' '.join(pins)} {BUFFER}"

    inputs, outputs, load, own = design["inputs"], design["outputs"], design["load"], design["own"]
    top = design["top"]
    labels_in = [spice_name(bit[0]) for bit in inputs]
    labels_out = [spice_name(bit[0]) for bit in outputs]
    lines = [f".subckt {top} {' '.join(port_list(design['module']) + ['LVDD', 'GND'])}", "", "* receivers"]
    for (name, _, bit, _, _), label in zip(inputs, labels_in):
        lines.append(cell(f"xreceiver_{label}", name, f"received_{label}"))
        if load[bit] > own:
            lines.append(f"cload_{label} {name} GND {femtofarads(load[bit] - own)}")

    lines += ["", "* logic, event-driven in Icarus",
              f"abridge_in [{' '.join(f'%vd(received_{label} GND)' for label in labels_in)}] "
              f"[{' '.join(f'logic_in_{label}' for label in labels_in)}] logic_in",
              f"alogic [{' '.join(f'logic_in_{label}' for label in labels_in)}] "
              f"[{' '.join(f'logic_out_{label}' for label in labels_out)}] logic"]
    for level, model in ((0, "logic_out"), (1, "logic_out_inverted")):
        group = [label for label, at_rest in zip(labels_out, rest) if at_rest == level]
        if group:
            lines.append(f"abridge_{model[6:]} [{' '.join(f'logic_out_{label}' for label in group)}] "
                         f"[{' '.join(f'%vd(drive_{label} GND)' for label in group)}] {model}")
    lines += [f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
              f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"] delay={LOGIC_DELAY}",
              f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={RAMP} t_fall={RAMP}",
              f".model logic_out_inverted dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise={RAMP} t_fall={RAMP}",
              "", "* drivers, with the load of the cells that the output also reaches inside the logic"]
    for (name, _, bit, _, _), label in zip(outputs, labels_out):
        lines.append(cell(f"xdriver_{label}", f"drive_{label}", name))
        if load.get(bit):
            lines.append(f"cload_{label} {name} GND {femtofarads(load[bit])}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def subcircuit_ports(text, top):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s+([^\n]*)", text)
    if not match:
        raise NetlistError(f"the gate netlist defines no subcircuit {top}")
    return match[1].split()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist of the logic")
    parser.add_argument("kit_spice", help="the kit's SPICE library, for the driving and receiving cells' pin order")
    parser.add_argument("liberty", help="Liberty file, for the input capacitance of every cell pin")
    parser.add_argument("--top", required=True)
    parser.add_argument("--gate-spice", required=True, help="the gate netlist's SPICE, whose ports the subcircuit keeps")
    parser.add_argument("--kit-verilog", required=True, nargs="+", help="the kit's Verilog models")
    parser.add_argument("--define", action="append", default=[], help="a define for iverilog, NAME=VALUE")
    parser.add_argument("--follow", action="append", default=[], metavar="INPUT=OUTPUT",
                        help="at rest the input reads the output, as a sense reads its switch's gate")
    parser.add_argument("--delay-scale", type=float, default=1.0,
                        help="share of each cell's Liberty delay that Icarus gives it; 0 runs the logic in zero time")
    parser.add_argument("--program", required=True, help="the Icarus program to write")
    parser.add_argument("--program-in-deck", required=True, help="the program's path as the deck gives it")
    parser.add_argument("--verilog", required=True, help="wrapper to write")
    parser.add_argument("--spice", required=True, help="subcircuit to write")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as file:
            netlist = json.load(file)
        with open(args.kit_spice) as file:
            kit_spice = file.read()
        with open(args.liberty) as file:
            liberty = file.read()
        with open(args.gate_spice) as file:
            gate_ports = subcircuit_ports(file.read(), args.top)
        if not 0 <= args.delay_scale <= 10:
            raise NetlistError(f"--delay-scale {args.delay_scale} is outside 0 to 10")
        design = plan(netlist, liberty, args.top, args.delay_scale)
        sources = args.kit_verilog
        follow = dict(pair.split("=", 1) for pair in args.follow)
        rest = rest_outputs(design, sources, args.define, follow)
        text = spice(design, kit_spice, args.program_in_deck, rest)
        if subcircuit_ports(text, args.top) != gate_ports:
            raise NetlistError(f"the subcircuit's ports differ from those of {args.gate_spice}")
        with open(args.verilog, "w") as file:
            file.write(wrapper(design, rest))
        compile_program([*sources, args.verilog], WRAPPER, args.program, args.define)
    except (OSError, ValueError, KeyError, TypeError, AttributeError, NetlistError) as error:
        print(f"cosim_netlist: {error}", file=sys.stderr)
        for path in (args.verilog, args.program, args.spice):
            if os.path.exists(path):
                os.remove(path)
        return 1
    with open(args.spice, "w") as file:
        file.write(f"* Written by tools/cosim_netlist.py from {args.json}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
