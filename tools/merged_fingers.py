#!/usr/bin/env python3
"""Folds the multiplier of merged devices in a Magic netlist into their width and finger count, and sorts its capacitors."""

import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def fold(line):
    """w=10 M=40 becomes w=400 nf=40, so that the kit's mismatch sees the whole device's area, not one finger's.

    Magic gives each net's whole junction area to one device, so ad, as, pd and ps stay as written.
    """
    words = line.split()
    keys = [word.split("=", 1)[0].lower() for word in words]
    if "m" not in keys:
        return line
    if keys.count("m") > 1 or keys.count("w") != 1:
        raise NetlistError(f"{words[0]} needs one width and one multiplier")
    if "nf" in keys:
        raise NetlistError(f"{words[0]} has fingers and a multiplier")
    count = number(words[keys.index("m")].split("=", 1)[1])
    if count < 1 or count != int(count):
        raise NetlistError(f"multiplier {count:g} on {words[0]}")
    width = number(words[keys.index("w")].split("=", 1)[1])
    folded = []
    for word, key in zip(words, keys):
        if key == "m":
            continue
        if key == "w":
            word = f"w={width * count:.6g} nf={int(count)}"
        folded.append(word)
    return " ".join(folded)


def sorted_capacitors(lines):
    """Magic writes the capacitors in an order that changes from one extraction to the next, and ngspice's
    solution of a marginal latch depends on the element order, so they are sorted and renumbered."""
    capacitors = []
    for line in lines:
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"capacitor {words[0]} has no value")
        first, second = sorted(words[1:3])
        capacitors.append((first, second, number(words[3]), " ".join(words[4:])))
    capacitors.sort()
    return [f"C{index} {first} {second} {value:.6g}" + (f" {rest}" if rest else "")
            for index, (first, second, value, rest) in enumerate(capacitors)]


def fold_netlist(text):
    logical = text.replace("\n+", " ").splitlines()
    if not any(line.lower().startswith(".subckt") for line in logical):
        raise NetlistError("the netlist holds no subcircuit")
    capacitors = [line for line in logical if line.startswith(("c", "C"))]
    others = [fold(line) if line.startswith(("x", "X")) else line for line in logical if not line.startswith(("c", "C"))]
    ends = next((index for index, line in enumerate(others) if line.lower().startswith(".ends")), len(others))
    return "\n".join(others[:ends] + sorted_capacitors(capacitors) + others[ends:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        result = fold_netlist(open(args.netlist).read())
    except OSError as error:
        print(f"merged_fingers: error: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merged_fingers: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write(f"* Written by tools/merged_fingers.py from {args.netlist}\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
