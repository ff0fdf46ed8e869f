#!/usr/bin/env python3
"""Overstress monitor: the largest voltage each rating sees for 1 ns or longer, and its instantaneous peak."""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

HOLD = 1e-9
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$")
HIGH_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$")
OTHER_DEVICE = re.compile(r"sky130_fd_pr__")
KIT_CELL = re.compile(r"sky130_fd_sc_\w+")
GROUND = {"0", "gnd"}
RATINGS = ("lv", "hv_vgs", "hv_vds", "fwd")


class MonitorError(Exception):
    pass


# NETLIST
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MonitorError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path, seen=None):
    """Subcircuits and top-level lines of a deck, following .include but not the kit's model files."""
    seen = set() if seen is None else seen
    subcircuits, top = {}, []
    try:
        text = open(path).read()
    except OSError as error:
        raise MonitorError(f"cannot read {path}: {error.strerror}") from None
    seen.add(os.path.abspath(path))
    lines = _logical_lines(text)
    inside = None
    for line in lines[1:] if not lines[0].startswith(".") else lines:
        words = line.split()
        first = words[0].lower()
        if first == ".include":
            name = words[1].strip("'\"")
            if "/libs.tech/" in name or "/sky130_fd_pr/" in name:
                continue
            name = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            if os.path.abspath(name) not in seen:
                more, more_top = read_netlist(name, seen)
                subcircuits.update({key: value for key, value in more.items() if key not in subcircuits})
                top += more_top
        elif first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = (words[1].lower(), ports, [])
        elif first == ".ends":
            if inside is None:
                raise MonitorError(f"{path}: .ends without .subckt")
            subcircuits.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif first.startswith("x") or first.startswith("d"):
            (inside[2] if inside else top).append(words)
        elif first == ".control":
            break
    return subcircuits, top


def devices(subcircuits, top):
    """Every MOSFET and diode as (path, model, {terminal: node}, inside a kit cell), nodes named as ngspice saves them."""
    found = []

    def walk(instances, prefix, mapping, in_kit_cell=False):
        for words in instances:
            name = words[0].lower()
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if name.startswith("d"):
                if len(nodes) != 3 or not DIODE.match(nodes[-1]):
                    raise MonitorError(f"diode {prefix}{name} is not two nodes and a kit diode model")
                found.append((prefix + name, nodes[-1], dict(zip("ac", [_node(node, prefix, mapping) for node in nodes[:2]])), in_kit_cell))
                continue
            if len(nodes) < 2:
                raise MonitorError(f"instance {prefix}{name} names no subcircuit")
            model, nodes = nodes[-1], nodes[:-1]
            nodes = [_node(node, prefix, mapping) for node in nodes]
            if LOW_VOLTAGE.match(model) or HIGH_VOLTAGE.match(model):
                if len(nodes) != 4:
                    raise MonitorError(f"{prefix}{name} ({model}) has {len(nodes)} terminals, not 4")
                found.append((prefix + name, model, dict(zip("dgsb", nodes)), in_kit_cell))
            elif DIODE.match(model):
                if len(nodes) != 2:
                    raise MonitorError(f"{prefix}{name} ({model}) has {len(nodes)} terminals, not 2")
                found.append((prefix + name, model, dict(zip("ac", nodes)), in_kit_cell))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MonitorError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                walk(body, f"{prefix}{name}.", dict(zip(ports, nodes)), in_kit_cell or bool(KIT_CELL.fullmatch(model)))
            elif OTHER_DEVICE.match(model):
                if re.search(r"fet|diode|bjt|npn|pnp", model):
                    raise MonitorError(f"{prefix}{name} is a {model}, which has no rating here")
            else:
                raise MonitorError(f"{prefix}{name} instantiates {model}, which the netlist does not define")

    walk(top, "", {})
    if not found:
        raise MonitorError("the netlist holds no MOSFET")
    return found


def _node(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


# SIGNALS
def held(time, signal, hold=HOLD):
    """The largest value that the piecewise-linear signal stays at or above for a whole window of length hold."""
    if time[-1] - time[0] < hold:
        raise MonitorError(f"the run lasts {time[-1] - time[0]:.3g} s, shorter than the {hold:.3g} s window")
    last = time[-1] - hold
    starts = np.unique(np.clip(np.concatenate([time, time - hold]), time[0], last))
    left, right = starts[:-1], starts[1:]
    if len(starts) == 1:
        left = right = starts

    a0, a1 = np.interp(left, time, signal), np.interp(right, time, signal)
    b0, b1 = np.interp(left + hold, time, signal), np.interp(right + hold, time, signal)
    best = np.maximum(np.minimum(a0, b0), np.minimum(a1, b1))
    slope = (a1 - a0) - (b1 - b0)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(slope != 0, (b0 - a0) / slope, -1.0)
    crossing = (share > 0) & (share < 1)
    best = np.where(crossing, np.maximum(best, a0 + (a1 - a0) * share), best)

    # samples strictly inside every window of the interval
    low = np.searchsorted(time, right, "left")
    high = np.searchsorted(time, left + hold, "right") - 1
    inside = _range_min(signal, low, high)
    return float(np.max(np.minimum(best, inside)))


def _range_min(values, low, high):
    """min(values[low:high + 1]) for each pair, +inf where the range is empty."""
    table = [values]
    width = 1
    while 2 * width <= len(values):
        previous = table[-1]
        table.append(np.minimum(previous[:-width], previous[width:]))
        width *= 2
    result = np.full(len(low), np.inf)
    valid = high >= low
    if np.any(valid):
        lows, highs = low[valid], high[valid]
        level = np.floor(np.log2(highs - lows + 1)).astype(int)
        minimum = np.full(len(lows), np.inf)
        for step in np.unique(level):
            pick = level == step
            row = table[step]
            minimum[pick] = np.minimum(row[lows[pick]], row[highs[pick] - (1 << step) + 1])
        result[valid] = minimum
    return result


def signals(model, nodes):
    """(rating, label, sign, a, b) for each stress of the device: the value is sign * (v(a) - v(b))."""
    if DIODE.match(model):
        return [("fwd", "ac", 1, nodes["a"], nodes["c"])]
    d, g, s, b = (nodes[key] for key in "dgsb")
    found = []
    if LOW_VOLTAGE.match(model):
        for first, second in (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")):
            for sign in (1, -1):
                found.append(("lv", f"{first}{second}", sign, nodes[first], nodes[second]))
    else:
        for sign in (1, -1):
            found.append(("hv_vgs", "gs", sign, g, s))
            found.append(("hv_vds", "ds", sign, d, s))
    pmos = "pfet" in model
    sign = 1 if pmos else -1
    found.append(("fwd", "db", sign, d, b))
    found.append(("fwd", "sb", sign, s, b))
    if pmos:
        found.append(("fwd", "well", -1, b, "0"))
    return found


def stress(names, data, parts, skip_kit_cells=False):
    """For each rating: (held value, peak value, where the held value is seen)."""
    if not names or names[0] != "time":
        raise MonitorError("the first variable of the run is not time")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MonitorError("the run's time goes backwards")
    voltage = rawfile.node_lookup(names, data, MonitorError)

    # Peaks first, then the held value only where a peak could still beat the best so far.
    candidates = {rating: [] for rating in RATINGS}
    for path, model, nodes, in_kit_cell in parts:
        if skip_kit_cells and in_kit_cell:
            continue
        for rating, label, sign, first, second in signals(model, nodes):
            peak = float((sign * (voltage(first) - voltage(second))).max())
            candidates[rating].append((peak, f"{path} {label}", sign, first, second))

    result = {}
    for rating in RATINGS:
        if not candidates[rating]:
            result[rating] = (-math.inf, -math.inf, "none")
            continue
        ordered = sorted(candidates[rating], key=lambda item: -item[0])
        best, where = -math.inf, ""
        for peak, label, sign, first, second in ordered:
            if peak <= best:
                break
            value = held(time, sign * (voltage(first) - voltage(second)))
            if value > best:
                best, where = value, label
        result[rating] = (best, ordered[0][0], where)
    return result


def report(result, out=sys.stdout, suffix=""):
    for rating in RATINGS:
        value, peak, where = result[rating]
        if not math.isfinite(value):
            raise MonitorError(f"no device has a {rating} rating in this run")
        print(f"{rating}{suffix}_max_v = {value:.4f}", file=out)
        print(f"{rating}{suffix}_peak_v = {peak:.4f}", file=out)
        print(f"monitor: {rating}{suffix} held at {value:.4f} V by {where}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the netlist that was simulated")
    parser.add_argument("raw", help="the raw file of its transient run")
    args = parser.parse_args(argv)
    try:
        subcircuits, top = read_netlist(args.deck)
        parts = devices(subcircuits, top)
        names, data = rawfile.read(args.raw)
        report(stress(names, data, parts))
        # the same without the logic's kit cells, whose own internal nodes are not the IP's design
        if any(part[3] for part in parts):
            report(stress(names, data, parts, skip_kit_cells=True), suffix="_analog")
    except (MonitorError, rawfile.RawError) as error:
        print(f"monitor: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
