"""Block runs of the channel at one corner, and the model's parameters taken from them."""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "model", "blocks")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TABLE_POINTS = 48


class CharacteriseError(Exception):
    pass


# DECKS AND RUNS
def write_deck(folder, name, title, bodies, header, netlist, lines=()):
    """Write a deck of the corner's header, the cells' netlist and the bodies, and return its path."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as deck:
        deck.write(f"{title}\n")
        deck.write(f".include {header}\n")
        deck.write(f".include {netlist}\n")
        for line in lines:
            deck.write(f"{line}\n")
        for body in bodies:
            with open(body) as source:
                deck.write(source.read())
            deck.write("\n")
        deck.write(".end\n")
    return path


def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder; return its output, or raise when ngspice reports a failure."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, text=True)
    with open(log) as output:
        text = output.read()
    failure = re.search(r"^.*(error|failed|not found|singular|timestep too small).*$", text, re.IGNORECASE | re.MULTILINE)
    if done.returncode != 0 or failure:
        line = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise CharacteriseError(f"{os.path.basename(deck)}: {line} (see {log})")
    return text


def figures(text, names):
    """The named figures from lines "name = number"; every name must be there, once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharacteriseError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError("missing figures: " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise CharacteriseError("figures not finite: " + ", ".join(bad))
    return found


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as file:
            header = file.readline().split()
            rows = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise CharacteriseError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise CharacteriseError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path}: a value is not a number") from None
    columns = {}
    for name in names:
        if name not in header:
            raise CharacteriseError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


# DC SWEEP OF THE DAC PATH
def threshold(swept, output, watched, half):
    """Value of watched, interpolated where output first rises through half along the sweep's own order."""
    above = output > half
    if above[0]:
        raise CharacteriseError("the output is high where the sweep starts")
    if not np.any(above):
        raise CharacteriseError("the output never rises through half")
    k = int(np.argmax(above))
    fraction = (half - output[k - 1]) / (output[k] - output[k - 1])
    return float(watched[k - 1] + fraction * (watched[k] - watched[k - 1]))


def at(swept, values, point):
    """values interpolated at swept == point, in either order of the sweep."""
    order = np.argsort(swept)
    if point < swept[order[0]] or point > swept[order[-1]]:
        raise CharacteriseError(f"{point} lies outside the sweep")
    return float(np.interp(point, swept[order], values[order]))


def current_table(dx_full, sink_full, dx_one, sink_one, points=TABLE_POINTS):
    """Rows (volts, amps at code 1, amps at full scale) of the DAC's current against DX on one grid.

    Each code's current beyond its own highest DX is that of its highest DX."""
    top = max(dx_full.max(), dx_one.max())
    grid = np.linspace(0.0, top, points)
    rows = []
    full_order = np.argsort(dx_full)
    one_order = np.argsort(dx_one)
    for volts in grid:
        rows.append((float(volts), float(np.interp(volts, dx_one[one_order], sink_one[one_order])),
                     float(np.interp(volts, dx_full[full_order], sink_full[full_order]))))
    return rows


def path_parameters(sweep_full, sweep_one, half, probe=0.5):
    """Parameters of the DAC path from the DC sweeps of the terminal at full scale and at code 1."""
    parameters = {}
    for name, sweep in (("15", sweep_full), ("1", sweep_one)):
        top = int(np.argmax(sweep["v-sweep"]))
        parameters[f"cascode_clamp{name}_v"] = float(sweep["v(dx)"][top])
    top = int(np.argmax(sweep_one["v-sweep"]))
    parameters["switch_clamp_v"] = float(sweep_one["v(dt)"][top])
    terminal = sweep_full["v-sweep"]
    amps = at(terminal, sweep_full["sink"], probe)
    if amps <= 0:
        raise CharacteriseError("no current at the probe point")
    parameters["path_r"] = (probe - at(terminal, sweep_full["v(dt)"], probe)) / amps
    parameters["cascode_r"] = (at(terminal, sweep_full["v(dt)"], probe) - at(terminal, sweep_full["v(dx)"], probe)) / amps
    parameters["cmp_vt"] = threshold(terminal, sweep_full["v(cmp)"], sweep_full["v(dx)"], half)
    return parameters


# MODEL AGAINST TRANSISTORS
def worse_error_pct(model, transistor):
    """The larger relative error of the model's figures against the transistors', in percent."""
    if len(model) != len(transistor) or not model:
        raise CharacteriseError("the model and the transistors give different figures")
    worst = 0.0
    for mine, theirs in zip(model, transistor):
        if theirs == 0:
            raise CharacteriseError("a transistor figure is zero")
        worst = max(worst, abs(mine - theirs) / abs(theirs) * 100)
    return worst


def write_parameters(path, parameters, table):
    with open(path, "w") as file:
        for name in sorted(parameters):
            file.write(f"{name} {parameters[name]:.6g}\n")
        for volts, one, full in table:
            file.write(f"table {volts:.6g} {one:.6g} {full:.6g}\n")
