# The logic event-driven in the channel benches

The rows of exits, pulse_r, the model bench's transistor pulse and the production test's transistor run judge the channel's own devices, not the logic's kit cells. In those four we run the gate netlist that the Makefile writes event-driven in Icarus, inside the ngspice deck (d_cosim), with kit cells at transistor level on every pin of the logic, so that each analog block still sees real edges and real loads. pulse_rc, the reference run of the whole channel, and idle keep the logic as extracted kit cells.

## The subcircuit

`make logic` writes, for each gate netlist (build/logic/stim_logic_pulse.v for the pulse benches, build/logic/stim_logic.v for the production test), with tools/cosim_netlist.py:

| File | What it holds |
|---|---|
| build/logic/NETLIST_cosim.v | the wrapper stim_logic_cosim: one input vector, one output vector, the gate netlist inside, `timescale 1ns / 1ps |
| build/logic/NETLIST_cosim.vvp | the wrapper, the netlist and the kit's Verilog models (FUNCTIONAL, UNIT_DELAY empty), compiled by iverilog |
| build/logic/NETLIST_cosim.spice | subcircuit stim_logic, with exactly the ports of build/logic/NETLIST.spice |

The subcircuit holds, in order:

| Part | Choice | Why |
|---|---|---|
| receivers | one sky130_fd_sc_hd__buf_1, extracted, on each input that reaches a cell, and a capacitor for the rest of the input's load | the pin sees the sum of the Liberty input capacitances of the cells it reaches in the gate netlist; an input that reaches no cell (TEST, TCLK and SCAN_EN in the pulse netlist) stays unloaded, as there |
| adc_bridge | threshold LVDD/2 on the receiver's output, 1 ps | full-swing edges; XSPICE's default is 1 ns |
| d_cosim | Icarus (ivlng), delay 300 ps | see below |
| dac_bridge | 0 to LVDD, 50 ps ramps | about a _1 cell's own output slew at a light load |
| drivers | one sky130_fd_sc_hd__buf_1, extracted, on each output, and a capacitor for the cells that the output also reaches inside the logic | the netlist's own output drivers are _1 cells (nor2b_1, mux2i_1, a21oi_1, o21ai_0 and so on) |

The logic runs in zero time in Icarus, and every output follows its cause by the d_cosim delay of 300 ps, about the typical Liberty's clock to Q of dfrtp_1 and dfrtn_1 (0.28 to 0.35 ns). We first gave the flip-flops the kit's UNIT_DELAY: an output that Icarus schedules later than its cause reaches ngspice behind the analog time, which cuts the step back, and the runs stopped with "time reversal" and "timestep too small" (cosim-time-reversal.md in doc/failures). Zero-time flip-flops race only where a register takes a value that another launches on the same edge; over 20,000 random clock cycles of both netlists, with inputs changing on and between the edges of CLK and TCLK, the outputs sampled before every edge were the same with zero delay and with UNIT_DELAY 0.3 ns.

ngspice's Icarus interface reports the logic's outputs only from the first time step, so its operating point sees every output low. We therefore read each output's level at rest from the netlist in Icarus (every input low, each gate sense ON0, ON1, GON0, GON1 following its switch's gate) and return the outputs that are high at rest (G0, G1 and T_G) inverted through an inverting bridge. The operating point then starts the channel with its logic at rest, as the kit cells did.

A deck reaches the program through `$ROOT`, which signoff replaces and links into the run's folder; model/bench.py does the same for the model and production-test runs, because ngspice lowers the case of a path in sim_args.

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
