#!/usr/bin/env python3
"""Write the kit cells of the logic's netlists into signoff/stim.toml: their [[cell]] entries and the command benches' cell lists."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cosim_netlist import BUFFER  # noqa: E402

BENCHES = ("model", "testmode")
BLOCKS = ["stim_core", "stim_highside", "stim_comp", "stim_dummy"]


def cell_list(names):
    lines, line = [], "cell = ["
    for index, name in enumerate(names):
        item = f'"{name}"' + (", " if index < len(names) - 1 else "]")
        if len(line) + len(item) > 118:
            lines.append(line.rstrip())
            line = "        "
        line += item
    lines.append(line)
    return "\n".join(lines)


def main(config, *stats):
    cells = set(cell for stat in stats for cell in re.findall(r"sky130_fd_sc_hd__[a-z0-9_]+", open(stat).read()))
    if not cells:
        print("kit_cells: no kit cell in " + ", ".join(stats), file=sys.stderr)
        return 1
    # the cells that receive and drive the event-driven logic in the channel benches
    cells = sorted(cells | {BUFFER})
    text = open(config).read()
    start, end = text.find("# KIT CELLS OF THE LOGIC"), text.find("# CHANNEL BENCHES")
    if start < 0 or end < start:
        print(f"kit_cells: {config} has no kit-cell section", file=sys.stderr)
        return 1
    heading = text[start:].split("\n")[0] + "\n"
    text = text[:start] + heading + "".join(f'[[cell]]\nname = "{cell}"\nparasitics = "c"\n\n' for cell in cells) + text[end:]
    for bench in BENCHES:
        pattern = re.compile(r'(name = "%s"\n(?:[a-z_]+ = [^\n]*\n)*?)cell = \[[^\]]*\]' % bench)
        text, found = pattern.subn(lambda match: match.group(1) + cell_list(BLOCKS + cells), text)
        if found != 1:
            print(f"kit_cells: no cell list in bench {bench}", file=sys.stderr)
            return 1
    open(config, "w").write(text)
    print(f"kit_cells: {len(cells)} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) >= 3 else 2)
