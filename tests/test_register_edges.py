import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import register_edges  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8
FLOP = ["clk", "d", "reset_b", "vgnd", "vnb", "vpb", "vpwr", "q"]
NEGATIVE_FLOP = ["clk_n", "d", "reset_b", "vgnd", "vnb", "vpb", "vpwr", "q"]
LATCH_LOW = ["d", "gate_n", "vgnd", "vnb", "vpb", "vpwr", "q"]
SET_FLOP = ["clk", "d", "set_b", "vgnd", "vnb", "vpb", "vpwr", "q"]


def run(deck, raw):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "register_edges.py"), os.path.join(CASES, deck),
                           os.path.join(CASES, raw)], capture_output=True, text=True)


def figure(done, name="register_moves"):
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return int(lines[0].split(" = ")[1])


STEADY = [(0, VDD), (1, VDD)]
LOW = [(0, 0.0), (1, 0.0)]


def waves(signals, stop=2e-6, step=0.5e-9):
    """names and data of a run sampled every step, from {node: [(seconds, volts), ...]}."""
    time = np.arange(0, stop + step / 2, step)
    signals = {"d": LOW, **signals}
    names = ["time"] + [f"v({node})" for node in signals]
    data = np.column_stack([time] + [np.interp(time, *zip(*points)) for points in signals.values()])
    return names, data


def register(name, cell, ports, **nodes):
    pins = {port: nodes.get(port, {"vgnd": "0", "vnb": "0", "vpb": "lvdd", "vpwr": "lvdd"}.get(port, port))
            for port in ports}
    return (name, cell, pins)


def step(at, rise=True, edge=1e-9):
    low, high = (0.0, VDD) if rise else (VDD, 0.0)
    return [(0, low), (at, low), (at + edge, high), (1, high)]


# known answers
def test_legal_moves_pass():
    done = run("edges_cells.sp", "edges_legal.raw.txt")
    assert done.returncode == 0
    assert figure(done) == 0 and figure(done, "register_misses") == 0
    assert "3 registers, 5 moves" in done.stdout and "2 clock edges with settled data" in done.stdout


def test_missed_edge_is_counted_and_traced():
    done = run("edges_cells.sp", "edges_missed.raw.txt")
    assert done.returncode == 0
    assert figure(done, "register_misses") == 1 and figure(done) == 0
    traces = [line for line in done.stdout.splitlines() if "missed its clock edge" in line]
    assert len(traces) == 1 and traces[0].startswith("register_edges: xlogic.xp (sky130_fd_sc_hd__dfrtp_1) Q missed")
    assert "at 0.101000 us: D 1.8 V, Q 0 V" in traces[0]


def test_flips_without_edge_are_counted_and_traced():
    done = run("edges_cells.sp", "edges_flip.raw.txt")
    assert done.returncode == 0
    assert figure(done) == 2
    traces = [line for line in done.stdout.splitlines() if " us (between " in line]
    assert len(traces) == 2
    assert traces[0].startswith("register_edges: xlogic.xn (sky130_fd_sc_hd__dfrtn_1) Q rose at 0.250750 us")
    assert "CLK_N 1.8 V, RESET_B 1.8 V" in traces[0]
    assert traces[1].startswith("register_edges: xlogic.xl (sky130_fd_sc_hd__dlxtp_1) Q fell at 0.500750 us")
    assert "GATE 0 V" in traces[1]


def test_edge_of_the_other_sense_does_not_explain():
    # CLK falls at 600 ns; a positive-edge register moving then is an upset, a negative-edge one is not
    signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": step(600e-9, rise=False), "q": step(601.5e-9)}
    names, data = waves(signals)
    positive = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    negative = register("xn", "sky130_fd_sc_hd__dfrtn_1", NEGATIVE_FLOP, clk_n="clk")
    assert len(register_edges.unexplained(names, data, [positive])[0]) == 1
    assert len(register_edges.unexplained(names, data, [negative])[0]) == 0


def test_window_after_the_edge():
    # the edge's middle is at 100.5 ns; the output's last low sample 6 ns later is explained, 14 ns later is not
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    for delay, count in ((6e-9, 0), (14e-9, 1)):
        signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": step(100e-9), "q": step(100.5e-9 + delay)}
        assert len(register_edges.unexplained(*waves(signals), [flop])[0]) == count


def test_reset_and_set_explain_their_moves():
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    signals = {"lvdd": STEADY, "clk": LOW, "reset_b": [(0, VDD), (300e-9, VDD), (301e-9, 0), (1, 0)],
               "q": step(302e-9, rise=False)}
    assert register_edges.unexplained(*waves(signals), [flop]) == ([], 1)
    flop = register("xs", "sky130_fd_sc_hd__dfstp_1", SET_FLOP)
    signals = {"lvdd": STEADY, "clk": LOW, "set_b": [(0, VDD), (300e-9, VDD), (301e-9, 0), (1, 0)], "q": step(302e-9)}
    assert register_edges.unexplained(*waves(signals), [flop]) == ([], 1)


def test_latch_open_low():
    latch = register("xl", "sky130_fd_sc_hd__dlxtn_1", LATCH_LOW)
    for gate, count in ((LOW, 0), (STEADY, 1)):
        signals = {"lvdd": STEADY, "gate_n": gate, "q": step(400e-9)}
        assert len(register_edges.unexplained(*waves(signals), [latch])[0]) == count


def test_power_up():
    # the supply reaches 90% at 90 ns: a move at 50 ns is power-up, one at 300 ns an upset
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    supply = [(0, 0.0), (100e-9, VDD), (1, VDD)]
    for at, count in ((50e-9, 0), (300e-9, 1)):
        signals = {"lvdd": supply, "reset_b": supply, "clk": LOW, "q": [(0, 0), (at, 0), (at + 1e-9, VDD), (1, VDD)]}
        assert len(register_edges.unexplained(*waves(signals), [flop])[0]) == count


def test_levels_and_band():
    # a bump to 60% of the supply is no move; one to 80% and back is two
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    for top, count in ((0.6 * VDD, 0), (0.8 * VDD, 2)):
        bump = [(0, 0.0), (500e-9, 0.0), (510e-9, top), (600e-9, top), (610e-9, 0.0), (1, 0.0)]
        signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": LOW, "q": bump}
        result, total = register_edges.unexplained(*waves(signals), [flop])
        assert (len(result), total) == (count, count)
        assert [move[4] for move in result] == [True, False][:count]


def test_missed_edge():
    # D has been high since 50 ns; Q must be high 10 ns after the edge at 100 ns
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    for delay, count in ((7e-9, 0), (13e-9, 1), (None, 1)):
        q = LOW if delay is None else step(100.5e-9 + delay)
        signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": step(100e-9), "d": step(50e-9), "q": q}
        misses, judged = register_edges.missed(*waves(signals), [flop])
        assert (len(misses), judged) == (count, 1)
        if count:
            assert misses[0][0] == pytest.approx(100.5e-9, abs=1e-12) and misses[0][4]["D"] == pytest.approx(VDD)


def test_missed_edge_sense():
    # CLK rises at 100 ns and falls at 600 ns, D is high from 300 ns and Q stays low
    signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": [(0, 0), (100e-9, 0), (101e-9, VDD), (600e-9, VDD), (601e-9, 0), (1, 0)],
               "d": step(300e-9), "q": LOW}
    positive = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    negative = register("xn", "sky130_fd_sc_hd__dfrtn_1", NEGATIVE_FLOP, clk_n="clk")
    assert register_edges.missed(*waves(signals), [positive]) == ([], 1)
    misses, judged = register_edges.missed(*waves(signals), [negative])
    assert judged == 1 and misses[0][0] == pytest.approx(600.5e-9, abs=1e-12)


def test_unsettled_data_and_reset_are_not_judged():
    flop = register("xp", "sky130_fd_sc_hd__dfrtp_1", FLOP)
    signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": step(100e-9), "d": step(95e-9), "q": LOW}
    assert register_edges.missed(*waves(signals), [flop]) == ([], 0)
    signals = {"lvdd": STEADY, "reset_b": [(0, VDD), (105e-9, VDD), (106e-9, 0), (1, 0)], "clk": step(100e-9),
               "d": step(50e-9), "q": LOW}
    assert register_edges.missed(*waves(signals), [flop]) == ([], 0)


@pytest.mark.parametrize("first, second", [("qa", "qb"), ("qb", "qa")])
def test_two_misses_in_time_order(first, second):
    clock = [(0, 0), (100e-9, 0), (101e-9, VDD), (600e-9, VDD), (601e-9, 0), (1, 0)]
    flops = [register("xa", "sky130_fd_sc_hd__dfrtp_1", FLOP, q="qa"),
             register("xb", "sky130_fd_sc_hd__dfrtn_1", NEGATIVE_FLOP, clk_n="clk", q="qb")]
    signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": clock, "d": step(50e-9), "qa": LOW, "qb": LOW}
    if first == "qb":
        # the positive-edge flop misses after the negative-edge one: its clock is inverted
        signals["clk"] = [(0, VDD), (100e-9, VDD), (101e-9, 0), (600e-9, 0), (601e-9, VDD), (1, VDD)]
    for order in (flops, flops[::-1]):
        misses, judged = register_edges.missed(*waves(signals), order)
        assert judged == 2
        assert [miss[1] for miss in misses] == [f"x{first[1]}", f"x{second[1]}"]


# two moves in either order
@pytest.mark.parametrize("first, second", [("qa", "qb"), ("qb", "qa")])
def test_two_moves_in_time_order(first, second):
    signals = {"lvdd": STEADY, "reset_b": STEADY, "clk": LOW, first: step(300e-9), second: step(700e-9, rise=False)}
    flops = [register(f"x{output[1]}", "sky130_fd_sc_hd__dfrtp_1", FLOP, q=output) for output in ("qa", "qb")]
    for order in (flops, flops[::-1]):
        result, total = register_edges.unexplained(*waves(signals), order)
        assert total == 2
        assert [(move[1], move[4]) for move in result] == [(f"x{first[1]}", True), (f"x{second[1]}", False)]
        assert result[0][0] == pytest.approx(300.5e-9, abs=0.3e-9)
        assert result[1][0] == pytest.approx(700.5e-9, abs=0.3e-9)


# missing or garbled input
def test_missing_node_fails():
    done = run("edges_missing_node.sp", "edges_legal.raw.txt")
    assert done.returncode != 0 and "xlogic.qx" in done.stderr and "register_moves" not in done.stdout


def test_missing_raw_fails():
    done = run("edges_cells.sp", "no_such.raw")
    assert done.returncode != 0 and "error" in done.stderr and "register_moves" not in done.stdout


def test_garbled_raw_fails():
    done = run("edges_cells.sp", "edges_garbled.raw.txt")
    assert done.returncode != 0 and "garbled" in done.stderr and "register_moves" not in done.stdout


def test_unknown_pin_set_fails():
    done = run("edges_unknown_pins.sp", "edges_legal.raw.txt")
    assert done.returncode != 0 and "ckn" in done.stderr and "register_moves" not in done.stdout


def test_netlist_without_register_fails():
    done = run("edges_no_register.sp", "edges_legal.raw.txt")
    assert done.returncode != 0 and "no register" in done.stderr and "register_moves" not in done.stdout


def test_delay_cells_are_not_registers():
    assert register_edges.REGISTER.fullmatch("sky130_fd_sc_hd__dlxtp_1")
    assert register_edges.REGISTER.fullmatch("sky130_fd_sc_hd__sdlclkp_1")
    assert register_edges.REGISTER.fullmatch("sky130_fd_sc_hd__sedfxtp_1")
    assert not register_edges.REGISTER.fullmatch("sky130_fd_sc_hd__dlygate4sd3_1")
    assert not register_edges.REGISTER.fullmatch("sky130_fd_sc_hd__dlymetal6s2s_1")


def test_edge_counts_from_the_clock_leaving_its_low_level():
    # the output finishes its fall while the clock has passed 30% but not yet half the supply, as at ff_hot
    clock = [(0, 0.0), (1.0e-6, 0.0), (1.0e-6 + 4e-9, 0.45 * VDD), (1.0e-6 + 8e-9, VDD), (1, VDD)]
    output = [(0, VDD), (1.0e-6 + 2.5e-9, VDD), (1.0e-6 + 3.5e-9, 0.0), (1, 0.0)]
    names, data = waves({"clk": clock, "q": output, "lvdd": STEADY, "reset_b": STEADY})
    found = [register("x1", "sky130_fd_sc_hd__dfrtp_1", FLOP)]
    moved, total = register_edges.unexplained(names, data, found)
    assert total == 1 and moved == []


def test_clock_still_low_when_the_output_moves_is_caught():
    # the same fall, with the clock rising 1.2 ns after the output has reached its new level
    clock = [(0, 0.0), (1.0e-6 + 4.7e-9, 0.0), (1.0e-6 + 8e-9, VDD), (1, VDD)]
    output = [(0, VDD), (1.0e-6 + 2.5e-9, VDD), (1.0e-6 + 3.5e-9, 0.0), (1, 0.0)]
    names, data = waves({"clk": clock, "q": output, "lvdd": STEADY, "reset_b": STEADY})
    found = [register("x1", "sky130_fd_sc_hd__dfrtp_1", FLOP)]
    moved, total = register_edges.unexplained(names, data, found)
    assert total == 1 and len(moved) == 1


def sampled(signals, time):
    """names and data of a run sampled at the given times, from {node: [(seconds, volts), ...]}."""
    signals = {"d": LOW, **signals}
    names = ["time"] + [f"v({node})" for node in signals]
    data = np.column_stack([time] + [np.interp(time, *zip(*points)) for points in signals.values()])
    return names, data


def latch_set_before_its_gate(early):
    # a run whose largest step is 20 ns; the latch's output rises `early` seconds before its gate opens
    time = np.concatenate([np.arange(0, 1e-6, 20e-9), np.arange(1e-6, 2e-6, 0.5e-9)])
    opened = 1.5e-6
    gate = [(0, VDD), (opened, VDD), (opened + 1e-9, 0.0), (opened + 5e-9, 0.0), (opened + 6e-9, VDD), (1, VDD)]
    output = [(0, 0.0), (opened - early, 0.0), (opened - early + 0.5e-9, VDD), (1, VDD)]
    names, data = sampled({"gate_n": gate, "q": output, "lvdd": STEADY}, time)
    found = [register("x1", "sky130_fd_sc_hd__dlxtn_1", LATCH_LOW)]
    return register_edges.unexplained(names, data, found)


def test_latch_set_within_one_largest_step_before_its_gate_is_explained():
    moved, total = latch_set_before_its_gate(10e-9)
    assert total == 1 and moved == []


def test_latch_set_two_largest_steps_before_its_gate_is_caught():
    moved, total = latch_set_before_its_gate(45e-9)
    assert total == 1 and len(moved) == 1


def test_settling_from_the_operating_point_is_explained_only_at_the_start():
    found = [register("x1", "sky130_fd_sc_hd__dfrtp_1", FLOP)]
    for moved_at, expected in ((2e-9, 0), (25e-9, 1)):
        output = [(0, 0.0), (moved_at, 0.0), (moved_at + 0.5e-9, VDD), (1, VDD)]
        names, data = waves({"clk": LOW, "q": output, "lvdd": STEADY, "reset_b": STEADY})
        moved, total = register_edges.unexplained(names, data, found)
        assert total == 1 and len(moved) == expected
