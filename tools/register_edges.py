#!/usr/bin/env python3
"""Registers of the logic whose output changes state with no clock edge, reset, set or open gate to explain it, and
flip-flops that miss an active edge."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import monitor  # noqa: E402
import rawfile  # noqa: E402

# Flip-flops (df, edf, sdf, sedf), latches (dl) and clock gates (dlclkp, sdlclkp); dly* are delay buffers.
REGISTER = re.compile(r"sky130_fd_sc_\w+__(s?e?df|s?dl(?!y))\w*")

# An output is low below 30% and high above 70% of its cell's own supply, and moves only once it gets there.
LOW = 0.3
HIGH = 0.7

# A cause counts from 10 ns before the output leaves its level until it gets to the other, and a flip-flop's
# output must stand at its data 10 ns after an edge: the largest clock-to-output and reset-to-output entry of the
# kit's registers in its slowest Liberty (ss, -40 C, 1.60 V) is 6.74 ns (dfrtn_1), at 5 ns of input transition and
# 0.29 pF of load, beyond anything the logic drives. The upsets seen so far came 52 ns after an edge of CLK, or
# 1.2 ns before the register's own edge.
WINDOW = 10e-9

# A move while the cell's supply is below 90% of its largest value in the run is part of power-up.
POWER_UP = 0.9

CLOCKS = {"clk": 1, "clk_n": -1}
GATES = {"gate": 1, "gate_n": -1}
ASYNCHRONOUS = ("reset_b", "set_b")
DATA = {"d", "de", "scd", "sce"}
SUPPLIES = {"vgnd", "vnb", "vpb", "vpwr"}


class EdgeError(Exception):
    pass


# NETLIST
def roles(cell, ports):
    """What each pin of a register cell does: trigger (kind, pin, sign), asynchronous pins, output pin."""
    known = set(CLOCKS) | set(GATES) | set(ASYNCHRONOUS) | DATA | SUPPLIES | {"q", "q_n", "gclk"}
    unknown = [port for port in ports if port not in known]
    clocks = [port for port in ports if port in CLOCKS]
    gates = [port for port in ports if port in GATES]
    if unknown or not {"vgnd", "vpwr"} <= set(ports) or len(set(ports)) != len(ports):
        raise EdgeError(f"{cell} has the pins {' '.join(ports)}, not a register's")
    if "gclk" in ports:
        # a clock gate's output follows its clock, either edge
        if clocks != ["clk"] or gates != ["gate"]:
            raise EdgeError(f"{cell} has the pins {' '.join(ports)}, not a clock gate's")
        return ("any edge", "clk", 0), [], "gclk"
    output = "q" if "q" in ports else "q_n" if "q_n" in ports else None
    asynchronous = [port for port in ports if port in ASYNCHRONOUS]
    if output and len(clocks) == 1 and not gates:
        return ("edge", clocks[0], CLOCKS[clocks[0]]), asynchronous, output
    if output and len(gates) == 1 and not clocks:
        return ("open", gates[0], GATES[gates[0]]), asynchronous, output
    raise EdgeError(f"{cell} has the pins {' '.join(ports)}, not a flip-flop's or a latch's")


def registers(subcircuits, top):
    """Every register cell as (path, cell, {pin: node}), nodes named as ngspice saves them."""
    found = []

    def walk(instances, prefix, mapping):
        for words in instances:
            name = words[0].lower()
            if not name.startswith("x"):
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise EdgeError(f"instance {prefix}{name} names no subcircuit")
            model, nodes = nodes[-1], [monitor._node(node, prefix, mapping) for node in nodes[:-1]]
            if REGISTER.fullmatch(model):
                if model not in subcircuits:
                    raise EdgeError(f"{prefix}{name} is a {model}, which the netlist does not define")
                ports = subcircuits[model][0]
                if len(ports) != len(nodes):
                    raise EdgeError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                roles(model, ports)
                found.append((prefix + name, model, dict(zip(ports, nodes))))
            elif model in subcircuits and not monitor.KIT_CELL.fullmatch(model):
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise EdgeError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                walk(body, f"{prefix}{name}.", dict(zip(ports, nodes)))

    walk(top, "", {})
    if not found:
        raise EdgeError("the netlist holds no register cell")
    return found


# SIGNALS
def crossings(time, value, sign):
    """Times at which value crosses zero upwards (sign 1), downwards (-1) or either way (0), interpolated."""
    above = value >= 0
    if sign > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif sign < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def started(time, clock, supply, sign):
    """Times at which a clock leaves its inactive level towards its active edge (sign 1 rising, -1 falling, 0 either).

    An edge counts from there, not from half the supply: at ff_hot a flip-flop's output can finish its move within
    the step in which its clock passes from 30% to 45% of the supply."""
    rising = crossings(time, clock - LOW * supply, 1) if sign >= 0 else np.array([])
    falling = crossings(time, clock - HIGH * supply, -1) if sign <= 0 else np.array([])
    return np.sort(np.concatenate([rising, falling]))


def window(time, value, start, end):
    """The value at start, interpolated, and at every sample after it up to index end."""
    first = np.searchsorted(time, start, "right")
    return np.concatenate([[np.interp(start, time, value)], value[first:end + 1]])


def moves(time, output, supply):
    """(start index, end index, rose) for each move of an output between the low and the high level."""
    level = np.full(len(time), -1)
    level[output > HIGH * supply] = 1
    level[output < LOW * supply] = 0
    settled = np.nonzero(level >= 0)[0]
    codes = level[settled]
    change = np.nonzero(codes[1:] != codes[:-1])[0]
    return [(int(settled[k]), int(settled[k + 1]), bool(codes[k + 1] == 1)) for k in change]


def signals(names, data):
    """Time, and the voltage of a node as saved by the run."""
    if not names or names[0] != "time":
        raise EdgeError("the first variable of the run is not time")
    time = data[:, 0]
    if len(time) < 2:
        raise EdgeError("the run holds fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise EdgeError("the run's time goes backwards")
    voltage = rawfile.node_lookup(names, data, EdgeError)

    return time, voltage


def pins_of(cell, pins, voltage):
    """Roles of the cell and its pins' voltages from its own ground."""
    (kind, trigger, sign), asynchronous, output = roles(cell, list(pins))
    ground = voltage(pins["vgnd"])
    waves = {pin: voltage(node) - ground for pin, node in pins.items() if pin not in ("vgnd", "vnb", "vpb")}
    waves["supply"] = waves.pop("vpwr")
    return kind, trigger, sign, asynchronous, output, waves


def unexplained(names, data, found):
    """Each move that nothing explains, as (time, path, cell, output, rose, start, end, {pin: volts then})."""
    time, voltage = signals(names, data)
    result, total = [], 0

    # ngspice retries a rejected step from the iterate that failed, so a trial step that crossed an edge can leave
    # a register set before the accepted solution brings the edge. A cause therefore counts until one largest step
    # of the run after the move; a register that moves with no edge at all is still counted.
    late = float(np.max(np.diff(time)))

    for path, cell, pins in found:
        kind, trigger, sign, asynchronous, output, waves = pins_of(cell, pins, voltage)
        supply, clock, out = waves["supply"], waves[trigger], waves[output]
        half = supply / 2
        full = supply.max()
        edges = started(time, clock, supply, sign) if kind != "open" else None

        for start, end, rose in moves(time, out, supply):
            total += 1
            begin = time[start] - WINDOW
            stop = time[end] + late
            last = min(int(np.searchsorted(time, stop, "right")) - 1, len(time) - 1)
            if np.any(window(time, supply, begin, end) < POWER_UP * full):
                continue
            if time[start] < time[0] + WINDOW:
                # every register settles from the operating point in the run's first 10 ns
                continue
            if any(np.any(window(time, waves[pin] - half, begin, last) < 0) for pin in asynchronous):
                continue
            if kind == "open":
                inactive = (LOW if sign > 0 else HIGH) * supply
                if np.any(sign * window(time, clock - inactive, begin, last) > 0):
                    continue
            elif np.any((edges >= begin) & (edges <= stop)):
                continue
            middle = crossings(time[start:end + 1], out[start:end + 1] - half[start:end + 1], 1 if rose else -1)
            when = float(middle[-1]) if len(middle) else float(time[end])
            levels = {pin.upper(): float(np.interp(when, time, waves[pin])) for pin in [trigger, *asynchronous]}
            levels["supply"] = float(np.interp(when, time, supply))
            result.append((when, path, cell, output.upper(), rose, float(time[start]), float(time[end]), levels))
    result.sort(key=lambda move: (move[0], move[1]))
    return result, total


def missed(names, data, found):
    """Each active edge of a flip-flop that left its output short of the data held before it, as
    (time, path, cell, output, {pin: volts}); and the number of edges judged."""
    time, voltage = signals(names, data)
    result, judged = [], 0
    for path, cell, pins in found:
        kind, trigger, sign, asynchronous, output, waves = pins_of(cell, pins, voltage)
        if kind != "edge":
            continue
        supply = waves["supply"]
        half = supply / 2
        full = supply.max()
        for edge in crossings(time, waves[trigger] - half, sign):
            before, after = edge - WINDOW, edge + WINDOW
            if after > time[-1]:
                continue
            if np.any(between(time, supply, before, after) < POWER_UP * full):
                continue
            if any(np.any(between(time, waves[pin] - half, before, after) < 0) for pin in asynchronous):
                continue
            data_level = level(time, waves, before, edge)
            if data_level is None:
                continue
            judged += 1
            expected = data_level if output == "q" else 1 - data_level
            out = np.interp(after, time, waves[output])
            rail = np.interp(after, time, supply)
            if (out > HIGH * rail) if expected else (out < LOW * rail):
                continue
            levels = {"D": float(np.interp(edge, time, waves["d"])), output.upper(): float(out)}
            levels.update({pin.upper(): float(np.interp(edge, time, waves[pin])) for pin in asynchronous})
            levels["supply"] = float(np.interp(edge, time, supply))
            result.append((float(edge), path, cell, output.upper(), levels))
    result.sort(key=lambda miss: (miss[0], miss[1]))
    return result, judged


def between(time, value, start, stop):
    """The value at start and stop, interpolated, and at every sample between them."""
    inside = value[np.searchsorted(time, start, "right"):np.searchsorted(time, stop, "left")]
    return np.concatenate([[np.interp(start, time, value)], inside, [np.interp(stop, time, value)]])


def level(time, waves, start, stop):
    """The level that a flip-flop's data held over the whole window: 1, 0, or None where it moved or is unknown."""
    if "de" in waves:
        # an enable low holds the output, so no edge there is judged
        if np.any(between(time, waves["de"] - waves["supply"] / 2, start, stop) < 0):
            return None
    data = waves["d"]
    if "sce" in waves:
        select = between(time, waves["sce"] - HIGH * waves["supply"], start, stop)
        if np.all(select > 0):
            data = waves["scd"]
        elif not np.all(between(time, waves["sce"] - LOW * waves["supply"], start, stop) < 0):
            return None
    value, supply = between(time, data, start, stop), between(time, waves["supply"], start, stop)
    if np.all(value > HIGH * supply):
        return 1
    if np.all(value < LOW * supply):
        return 0
    return None


def report(moved, total, misses, judged, count, out=sys.stdout):
    for when, path, cell, output, rose, start, end, levels in moved:
        pins = ", ".join(f"{pin} {value:.4g} V" for pin, value in levels.items())
        print(f"register_edges: {path} ({cell}) {output} {'rose' if rose else 'fell'} at {when * 1e6:.6f} us "
              f"(between {start * 1e6:.6f} and {end * 1e6:.6f} us) with {pins}", file=out)
    for when, path, cell, output, levels in misses:
        pins = ", ".join(f"{pin} {value:.4g} V" for pin, value in levels.items())
        print(f"register_edges: {path} ({cell}) {output} missed its clock edge at {when * 1e6:.6f} us: {pins}, "
              f"{output} read {WINDOW * 1e9:.0f} ns after the edge and the rest at the edge", file=out)
    print(f"register_edges: {count} registers, {total} moves, {len(moved)} with no edge, reset, set or open gate "
          f"to explain them; {judged} clock edges with settled data, {len(misses)} missed", file=out)
    print(f"register_moves = {len(moved)}", file=out)
    print(f"register_misses = {len(misses)}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the netlist that was simulated")
    parser.add_argument("raw", help="the raw file of its transient run")
    args = parser.parse_args(argv)
    try:
        subcircuits, top = monitor.read_netlist(args.deck)
        found = registers(subcircuits, top)
        names, data = rawfile.read(args.raw)
        moved, total = unexplained(names, data, found)
        misses, judged = missed(names, data, found)
    except (EdgeError, monitor.MonitorError, rawfile.RawError) as error:
        print(f"register_edges: error: {error}", file=sys.stderr)
        return 1
    report(moved, total, misses, judged, len(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
