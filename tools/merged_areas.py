#!/usr/bin/env python3
"""Divides the junction areas and perimeters of merged devices in a Magic netlist by their multiplier."""

import argparse
import re
import sys

AREAS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def fix_line(line):
    """Magic gives each net's whole junction area to one device, and ngspice multiplies it again by M."""
    words = line.split()
    multiplier = [word for word in words if word.lower().startswith("m=")]
    if not multiplier:
        return line
    if len(multiplier) > 1:
        raise NetlistError(f"two multipliers on {words[0]}")
    count = number(multiplier[0].split("=", 1)[1])
    if count < 1 or count != int(count):
        raise NetlistError(f"multiplier {count:g} on {words[0]}")
    fixed = []
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in AREAS and value:
            word = f"{key}={number(value) / count:.6g}"
        fixed.append(word)
    return " ".join(fixed)


def fix(text):
    logical = text.replace("\n+", " ").splitlines()
    if not any(line.lower().startswith(".subckt") for line in logical):
        raise NetlistError("the netlist holds no subcircuit")
    return "\n".join(fix_line(line) if line[:1] in "xXmM" else line for line in logical) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = open(args.netlist).read()
        result = fix(text)
    except (OSError, NetlistError) as error:
        print(f"merged_areas: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write("* Written by tools/merged_areas.py from " + args.netlist + "\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
