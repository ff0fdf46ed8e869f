#!/usr/bin/env python3
"""A SPICE netlist with the element lines of each subcircuit, and of the top level, in reverse order."""

import sys


class NetlistError(Exception):
    pass


def statements(lines):
    """Lines grouped into statements, each with its continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+"):
            if not groups or groups[-1][0].lstrip().startswith("*") or not groups[-1][0].strip():
                raise NetlistError(f"a continuation line follows no statement: {line!r}")
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def is_element(group):
    first = group[0].strip()
    return bool(first) and not first.startswith(("*", "."))


def reversed_text(text):
    """The netlist with each run of element statements between two other lines reversed."""
    lines = text.splitlines()
    if not lines:
        raise NetlistError("the netlist is empty")
    output, run, depth = [], [], 0
    for group in statements(lines):
        if is_element(group):
            run.append(group)
            continue
        for element in reversed(run):
            output.extend(element)
        run = []
        word = group[0].strip().split()[0].lower() if group[0].strip() else ""
        depth += word == ".subckt"
        depth -= word == ".ends"
        if depth < 0:
            raise NetlistError(".ends without .subckt")
        output.extend(group)
    if depth != 0:
        raise NetlistError("a .subckt has no .ends")
    for element in reversed(run):
        output.extend(element)
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: reversed_netlist.py INPUT OUTPUT", file=sys.stderr)
        return 2
    try:
        text = open(argv[0]).read()
        result = reversed_text(text)
    except (OSError, NetlistError) as error:
        print(f"reversed_netlist: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as file:
        file.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
