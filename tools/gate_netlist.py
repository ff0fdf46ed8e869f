#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

POWER = {"VPWR": "LVDD", "VPB": "LVDD", "VGND": "GND", "VNB": "GND"}


class NetlistError(Exception):
    pass


def kit_ports(spice_text):
    """Port order of every .subckt in the kit's SPICE library."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", spice_text):
        ports[match[1].lower()] = [word for word in match[2].split() if "=" not in word]
    return ports


def liberty_outputs(text):
    """Output pins of every cell of a Liberty file."""
    outputs = {}
    for cell in re.finditer(r"(?s)\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bcell\s*\(|\Z)", text):
        pins = re.findall(r"(?s)\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*\"?output", cell[2])
        outputs[cell[1].lower()] = set(pins)
    return outputs


def bit_names(module):
    """SPICE name of every net bit: port bits by port name, the rest by an index."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant {bit}; map constants to tie cells first")
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net; give each a driver of its own")
            names[bit] = name
    return names


def port_list(module):
    words = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        words += [port] if len(bits) == 1 else [f"{port}{index}" for index in range(len(bits))]
    return words


def write(netlist, spice_text, top, outputs=None):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the JSON netlist has no module {top}")
    module = modules[top]
    library = kit_ports(spice_text)
    names = bit_names(module)

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"a cell pin is tied to the constant {bit}; map constants to tie cells first")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(port_list(module) + ['LVDD', 'GND'])}"]
    instances = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind.lower() not in library:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's SPICE library does not define")
        pins = []
        for pin in library[kind.lower()]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {name} has {len(bits)} bits")
                pins.append(net(bits[0]))
            elif cell.get("port_directions", {}).get(pin) == "output" or pin in (outputs or {}).get(kind.lower(), ()):
                pins.append(f"unused_{len(instances)}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is not connected")
        instance = "x" + re.sub(r"\W", "_", name.lstrip("\\$")).lower()
        if instance in instances:
            raise NetlistError(f"two cells are both named {instance}")
        instances.add(instance)
        lines.append(f"{instance} {' '.join(pins)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", help="Liberty file that gives the output pins, so an unused output can stay open")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as file:
            netlist = json.load(file)
        with open(args.kit_spice) as file:
            spice_text = file.read()
        outputs = None
        if args.liberty:
            with open(args.liberty) as file:
                outputs = liberty_outputs(file.read())
        text = write(netlist, spice_text, args.top, outputs)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as file:
        file.write(f"* Written by tools/gate_netlist.py from {args.json}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
