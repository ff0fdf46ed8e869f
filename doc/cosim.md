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

In Icarus each cell's output follows its inputs by one delay, the larger of its rise and fall delays in the typical Liberty (the largest over the cell's arcs) at the load on it and a 50 ps input slew, so registers and gates meet their edges in about the order that the kit cells do. With separate rise and fall delays a change passes through unknown, and in pulse_r the bridge then lost SWD_A's opening at the end of phase 1. d_cosim holds each output 300 ps: an output that Icarus schedules after its cause reaches ngspice behind the analog time, and d_cosim then cuts the step back to a third of its delay after that output; at 1 ps and at 33 ps that step failed (cosim-time-reversal.md in doc/failures). An output therefore lands 200 to 300 ps after Icarus gives it, plus half the bridge's ramp.

exits runs the same netlist in zero time (build/logic/stim_logic_pulse_zero_cosim.*, `--delay-scale 0`), so that every output changes 300 ps after the input edge that causes it. With the cells' delays, its exit on RST_N in phase 1 (way 2 at tt) crawled through the 3.3 us reset for over 3 minutes of ngspice and stopped at 3.303 us with "timestep too small"; with a tenth of the delays it was as slow. In zero time, the order of two changes in the same instant is Icarus's: when PHASE2 arms the handover register with CMP already high, its clock and its reset move together. No exit case arms it so: CMP rises during phase 2 in the cases after the handover and stays low before it.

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

## Runs

Each bench ran through `signoff sim signoff/stim.toml BENCH` on 8 cores shared with three other workers (load 9 to 10), the core extracted, stim_highside, stim_comp and stim_dummy as schematics. Before: the kit cells of the logic extracted, commit de21e2a. After: the event-driven logic, the working tree that became the commit adding this section (exits on the zero-time program; pulse_r, model and testmode on the programs with the cells' delays; pulse_r and model ran before exits moved to the zero-time program, with the same programs that they use now). All figures come from transistor-level runs, none from the model except model_q1_nc, model_q2_nc and model_count.

CPU time is the user time of GNU time around `signoff sim`, which counts signoff's own work (the core's extraction, about the same before and after); "ngspice" is the CPU time of each run's ngspice process, read from `ps` every 5 s; before, only the model's transistor pulse and the production test's transistor run were sampled so.

| Bench | Cases | CPU before (s) | CPU after (s) | ngspice after, each run (s) |
|---|---|---|---|---|
| exits | tt and ff_hot, POL 0, ways 1, 3, 8 (after: also way 2) | 653 for 6 runs | 209 for 8 runs | 10 to 26 |
| pulse_r | tt and ss_hot | 791 | 116 | 45 (tt), 29 (ss_hot) |
| model | tt: block runs, model, transistor pulse | 721 (transistor pulse about 518) | 282 (transistor pulse about 73) | 73 |
| testmode | tt: block runs, model, transistor run | 2,628 (transistor run about 2,445) | 276 (transistor run about 90) | about 90 |

### exits

Before / after, POL 0, V:

| Case | e_low_v | e_high_v | charge_v | handover | lv_analog_max_v | hv_vgs_analog_max_v | hv_vds_analog_max_v | fwd_analog_max_v |
|---|---|---|---|---|---|---|---|---|
| tt way 1 | -0.01795 / -0.01806 | 0.1112 / 0.1113 | 1.214 / 1.232 | 1 / 1 | 1.826 / 1.826 | 5.136 / 5.140 | 9.611 / 9.611 | 0.1926 / 0.1919 |
| tt way 2 | not run / -0.05006 | not run / -0.1784 | not run / 3.419 | not run / 0 | not run / 1.826 | not run / 5.096 | not run / 9.513 | not run / 0.2186 |
| tt way 3 | -0.05074 / -0.05074 | -0.05258 / -0.1037 | 3.463 / 3.463 | 0 / 0 | 1.844 / 1.844 | 5.114 / 5.120 | 9.511 / 9.511 | 0.1791 / 0.1790 |
| tt way 8 | -0.04984 / -0.04985 | -0.05258 / -0.1037 | 3.427 / 3.427 | 0 / 0 | 1.826 / 1.826 | 5.114 / 5.120 | 9.510 / 9.511 | 0.2057 / 0.2050 |
| ff_hot way 1 | -0.01880 / -0.01898 | 0.1224 / 0.1237 | 1.232 / 1.233 | 1 / 1 | 2.012 / 2.012 | 5.168 / 5.175 | 10.12 / 10.12 | 0.1685 / 0.1680 |
| ff_hot way 3 | -0.05316 / -0.05316 | -0.08518 / -0.1396 | 3.465 / 3.466 | 0 / 0 | 2.037 / 2.037 | 5.143 / 5.166 | 10.01 / 10.02 | 0.1696 / 0.1695 |
| ff_hot way 8 | -0.05218 / -0.05218 | -0.08518 / -0.1396 | 3.428 / 3.428 | 0 / 0 | 2.010 / 2.010 | 5.143 / 5.155 | 10.01 / 10.02 | 0.1821 / 0.1816 |

Three figures move beyond what we held them to:

- e_high_v in ways 3 and 8 falls by 51 mV at tt and 54 mV at ff_hot. Both peaks come from the falling CLK edge at 3.5 us that takes the channel out of phase 1: E1 overshoots while SWD_A opens, the DAC stops and SWG_A closes. The kit cells opened SWD_A 0.32 ns before SWG_A closed (D0 at 1.09 ns after the CLK pin crossed half the supply, B0 at 1.19 ns, G0 at 1.41 ns); in zero time all three follow the same edge by 1.40 to 1.48 ns, so E1 peaks at 9.396 V against 9.447 V. exit_high at these edges depends on the logic's own skew, which the zero-time logic does not have, so these runs give it about 50 mV low.
- charge_v at tt way 1 rises by 18 mV. In the run before, the kit-cell logic turned the DAC on for phase 2 at the falling CLK edge of 4.5 us instead of the rising edge of 5.0 us (B0 at 4.502 us; at ff_hot, and in both runs after, at 5.002 us), so the electrode charged 0.5 us longer. That is the kit cells' register flip at the default reltol that doc/failures keeps ("Registers of the logic flipped on long time steps"); the event-driven logic has no such register.
- hv_vgs_analog_max_v at ff_hot way 3 rises by 23 mV, at the same edge as e_high_v.

The others stay within 2 mV, except e_high_v way 1 (1.3 mV) and hv_vgs_analog_max_v (7 mV and less).

All 18 cases at tt (POL 0 and 1, ways 1 to 9) then ran on the committed zero-time program, `signoff sim signoff/stim.toml exits --corner tt -j 2`, in 299 s of CPU time for the whole command, with no ngspice error: e_low_v -0.0508 to -0.0177 V, e_high_v -0.178 to 0.111 V, lv_analog_max_v 1.826 to 1.849 V, hv_vgs_analog_max_v 5.096 to 5.140 V, hv_vds_analog_max_v 9.511 to 9.611 V, fwd_analog_max_v 0.179 to 0.240 V. There is no run before to compare them with.

### pulse_r

| Corner | i1_ma before / after | i2_ma before / after | fs_err_pct before / after |
|---|---|---|---|
| tt | 1.1222 / 1.1222 | 1.1222 / 1.1222 | 0.24851 / 0.2485 |
| ss_hot | 1.1188 / 1.1188 | 1.1188 / 1.1188 | 0.55474 / 0.55474 |

### model

tt, nC and V:

| Figure | Before | After |
|---|---|---|
| model_q1_nc, model_q2_nc, model_fire_v | 10.288, 10.61, 0.1525 | 10.288, 10.61, 0.1525 |
| q1_nc | 10.279 | 10.288 |
| q2_nc | 10.69 | 10.689 |
| fire_v | 0.1452 | 0.1452 |
| q_err_pct | 0.7482 | 0.7431 |

q1_nc moves by 0.09%, inside the 0.1% we allowed. The transistor pulse changed both its logic and its reltol (now the default), and we did not run the two apart.

### testmode

tt, HVDD 9.0 V:

| Figure | Before | After |
|---|---|---|
| model_count, model_fired | 44, 1 | 44, 1 |
| count, fired | 43, 1 | 43, 1 |
| fire_us | 2.0827 | 2.0826 |
| count_err | 1 | 1 |

## Settings

Gear, gmin 1e-10 S and each bench's largest step stay as they were. Measured:

| Bench | Setting | Why |
|---|---|---|
| all four | `set xtrtol=7` | ngspice cuts trtol to 1 in a deck with XSPICE devices; at 1, exits way 2 at tt ran for over 4 minutes without reaching 4 us, on steps of about 0.3 ns |
| pulse_r, model's transistor pulse, testmode | the default reltol, in place of 1e-4 | at 1e-4, pulse_r at ss_hot took 226 s of ngspice to reach phase 1 and stopped there with "timestep too small", and the production test stopped at 3.9 us; at the default the same pulse_r deck ran its first 7 us in 7.4 s. The 1e-4 was for the kit cells' flip-flops, which these runs no longer hold |
| testmode | KLU kept | not measured without it |

Not measured: KLU in exits, pulse_r and the model's pulse, and longer largest steps.

## Open

- With the cells' delays, d_cosim lost an output: in a pulse_r run at ss_hot outside signoff, SWH_A stayed on after the end of phase 2 (27.5 us), though the logic had turned H0 off, and SWG_A closed under it. The figures of pulse_r end at 27.05 us and those of the model's pulse before the end of phase 2, so neither moved, but any figure taken after a last edge in those benches would be wrong. We have not found which of d_cosim's cut-back steps drops it.
- exits holds the logic in zero time (above), which underestimates exit_high by about 50 mV at the exit edges.
- Not run: the exit cases at ss_cold and ss_hot, and at ff_hot beyond POL 0 ways 1, 2, 3 and 8; pulse_r at ss_cold and ff_hot; model and testmode beyond tt; the faults; `signoff run`; and the whole check's CPU time.

## In the CI run

The first fresh-clone CI run with the event-driven logic (commit 850364b) found two things that the runs above did
not:

- The model's transistor pulse stopped on a time reversal in Icarus at three corners with the cells' delays
  (failures/cosim-time-reversal.md); it now runs the zero-time netlist, as the exits do.
- exit_junction missed at ff_hot with POL 1 in the interphase exits by RST_N and by an illegal STATE (ways 3 and
  7): SWD0's drain was forward-biased to its isolated p-well by 0.367 and 0.377 V, where the kit-cell logic gave at
  most 0.273 V at ff_hot in the last CI run before. Zero time moves the drives of one clock edge together, and the
  kit cells had closed SWG0 about 0.3 ns after opening SWD0, which gave SWD0's well a head start to ground
  (failures/exits-swd-well-lags-ground.md). Wider well-off switches met the row but were taken out again, and the row
  stands in signoff/pending.
