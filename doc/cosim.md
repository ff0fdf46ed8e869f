# The logic event-driven in the channel benches

The rows of exits, pulse_r, the model bench's transistor pulse and the production test's transistor run judge the channel's own devices, not the logic's kit cells. In those four we run the gate netlist that the Makefile writes event-driven in Icarus, inside the ngspice deck (d_cosim), with kit cells at transistor level on every pin of the logic, so that each analog block still sees real edges and real loads. pulse_rc, the reference run of the whole channel, and idle keep the logic as extracted kit cells.

## The subcircuit

`make logic` writes, for each gate netlist that Yosys writes (build/logic/stim_logic_pulse.json for the pulse benches, build/logic/stim_logic.json, the whole netlist with the test sequencer, for the production test), with tools/cosim_netlist.py:

| File | What it holds |
|---|---|
| build/logic/NETLIST_cosim.v | the netlist again, each cell's outputs delayed, and the wrapper stim_logic_cosim around it: one input vector, one output vector, `timescale 1ns / 1ps |
| build/logic/NETLIST_cosim.vvp | that file and the kit's Verilog models (FUNCTIONAL, UNIT_DELAY empty), compiled by iverilog |
| build/logic/NETLIST_cosim.spice | subcircuit stim_logic, with exactly the ports of build/logic/NETLIST.spice |

The subcircuit holds, in order:

| Part | Choice | Why |
|---|---|---|
| receivers | one sky130_fd_sc_hd__buf_1, extracted, on each input that reaches a cell, and a capacitor for the rest of the input's load | the pin sees the sum of the Liberty input capacitances of the cells it reaches in the gate netlist; an input that reaches no cell (TEST, TCLK and SCAN_EN in the pulse netlist) stays unloaded, as there |
| adc_bridge | threshold LVDD/2 on the receiver's output, 1 ps | full-swing edges; XSPICE's default is 1 ns |
| d_cosim | Icarus (ivlng), delay 300 ps | see below |
| dac_bridge | 0 to LVDD, 50 ps ramps | about a _1 cell's own output slew at a light load |
| drivers | one sky130_fd_sc_hd__buf_1, extracted, on each output, and a capacitor for the cells that the output also reaches inside the logic | the netlist's own output drivers are _1 cells (nor2b_1, mux2i_1, a21oi_1, o21ai_0 and so on) |

In Icarus each cell's output follows its inputs by one delay, the larger of its rise and fall delays in the typical Liberty (the largest over the cell's arcs) at the load on it and a 50 ps input slew, so registers and gates meet their edges in about the order that the kit cells do. With separate rise and fall delays a change passes through unknown, and in pulse_r the bridge then lost SWD_A's opening at the end of phase 1. In zero time they did not: the handover register's clock and reset change together when PHASE2 arms it, and pulse_r at ss_hot gave no current in phase 2 (cosim-time-reversal.md in doc/failures). d_cosim holds each output 300 ps: an output that Icarus schedules after its cause reaches ngspice behind the analog time, and d_cosim then cuts the step back to a third of its delay after that output; at 1 ps and at 33 ps that step failed. An output therefore lands 200 to 300 ps after Icarus gives it, plus half the bridge's ramp, and from a CLK edge at the pin to a switch control we count about 1.1 to 1.5 ns, as the kit cells took (1.09 to 1.41 ns at tt, exits way 3).

ngspice's Icarus interface reports the logic's outputs only from the first time step, so its operating point sees every output low. We therefore read each output's level at rest from the netlist in Icarus (every input low, each gate sense ON0, ON1, GON0, GON1 following its switch's gate) and return the outputs that are high at rest (G0, G1 and T_G) inverted through an inverting bridge. Every delayed net starts unknown in Icarus, and a loop of gates stays unknown unless its inputs force it, so the wrapper shows the logic every input low for the first 2.5 ns and holds its outputs at their rest levels for the first 5 ns. The operating point then starts the channel with its logic at rest, as the kit cells did.

A deck reaches the program through `$ROOT`, which signoff replaces and links into the run's folder; model/bench.py does the same for the model and production-test runs, because ngspice lowers the case of a path in sim_args. ngspice cuts trtol to 1 in any deck with XSPICE devices; each switched deck sets `xtrtol=7`, the default that the kit-cell runs had, because at 1 the exit case with RST_N low in phase 1 ran for over 4 minutes of ngspice at tt without reaching 4 us, on steps of about 0.3 ns.

## What we hold the figures to

Stated before the runs: a switched bench keeps its figures to within

| Bench | Figure | Within |
|---|---|---|
| exits | e_low_v, e_high_v, charge_v | 10 mV |
| exits | lv_analog_max_v, hv_vgs_analog_max_v, hv_vds_analog_max_v, fwd_analog_max_v | 20 mV |
| exits | handover | the same |
| pulse_r | fs_err_pct | 0.05 points |
| model | q1_nc, q2_nc | 0.1% |
| model | fire_v | 5 mV |
| testmode | count, fired | the same |
| testmode | fire_us | 0.05 us, one TCLK period |

The figures that include the kit cells (lv_max_v, fwd_max_v and their peaks) are not compared: their kit cells are gone, and no row of these benches judges them.
