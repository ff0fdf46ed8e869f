# flow: the logic in the kit's stock OpenROAD flow

flow/run.sh takes the netlist of `make logic` through the stock OpenROAD-flow-scripts (ORFS) flow for sky130hd to a routed build/flow/results/sky130hd/stim_logic/base/6_final.odb. It then times the routed design at the slow and fast corners and proves the routed netlist sequentially equivalent to the one that the channel benches simulate. It is the bench `flow` in signoff/stim.toml (rows flow_drc, slack_slow, slack_fast) and `make flow`. Each run starts from an empty build/flow, runs `make logic` first, and exits non-zero when the flow, a report, the timing or the proof fails.

| Figure | Meaning |
|---|---|
| route_violations | violations in the detailed router's report 5_route_drc.rpt, which must agree with the count in the route log |
| slack_slow_ns, slack_fast_ns | worst of setup and hold slack over all clocks, recovery and removal included, one corner loaded a session |
| equivalence_unproven | unproven equivalence points; the script fails unless it is 0 |

## Flow settings (flow/config.mk)

| Setting | Value | Why |
|---|---|---|
| SYNTH_NETLIST_FILES | build/flow/stim_logic.v | Yosys writes it from build/logic/stim_logic.json; ORFS does not synthesise |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair to 100 ps |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 40%, 1, 2 um | die 74 x 74 um; 54% used once routed |
| PLACE_DENSITY | 0.60 | |
| PRE_*_TCL (detail place, repair after place, CTS, global route) | flow/padding.tcl | pads conb_1 by one site each side before each legalisation, as conb_1 beside some cells breaks npc.2 |
| NUM_CORES | 1 | one thread for each tool |

We did not apply the note on port budgets that follow the clock tree (SKIP_CTS_REPAIR_TIMING with the SDC read again in POST_CTS_TCL). Our SDC counts port delays from the clock pin, not from the mean arrival at the registers, and every port budget is hundreds of nanoseconds, so the flow's own repair after CTS is left in place. The notes on SRAMs and macros do not apply.

## Clocks and exceptions (flow/stim_logic.sdc)

| Clock | Source | Period | Notes |
|---|---|---|---|
| CLK | port CLK | 1000 ns | pulse clock; STATE is sampled on the falling edge and switches close on the rising edge |
| TCLK | port TCLK | 50 ns | production-test clock |
| FIRE | output pin of the gate that drives net pulse.fire_set (CMP && armed) | 1000 ns | clocks the handover register; one event a pulse at most |

| Constraint | Reason |
|---|---|
| set_clock_groups -asynchronous CLK, TCLK, FIRE | CLK and TCLK never run together, and the comparator event comes at any time. Each crossing is a synchroniser or an asynchronous set or clear |
| set_false_path -from CMP ON0 ON1 GON0 GON1 | analog senses with no clock. The test sequencer synchronises them; their other paths are asynchronous by design (the handover clock and its clear, the polarity register's clear, the drives) |
| set_false_path -from RST_N | it releases the pulse registers while CLK is stopped at rest, and releases the test sequencer's registers through their own synchroniser |
| input delay on STATE, POL, CODE against CLK: max 20 ns, min 0 | they change just after a rising edge |
| input delay on TEST, SCAN_EN against TCLK: max 10 ns, min 0 | they change with TCLK |
| output delay 0 on all outputs against CLK, TCLK and FIRE | level shifters have no clock, so each output must settle before the next edge of the clock that launched it |
| set_load 0.015 pF on outputs, set_driving_cell sky130_fd_sc_hd__buf_2 on inputs | 15 fF for about 100 um of wire and a level shifter's input |
| set_timing_derate early 0.95, late 1.05 | 5% derate; the timing sessions set it again |

The SDC stops with an error if net pulse.fire_set has no single driver. If the RTL renames that signal, the SDC must follow.

## Timing

Each corner is timed in its own OpenROAD session. The session loads 6_final.odb and one Liberty file, reads flow/stim_logic.sdc with propagated clocks and the 5% derate, and reads the SPEF that the flow extracted from the routed design (OpenRCX, the platform's single rule set). The session fails on a register without a clock, a combinational loop or a clock conflict (check_setup). At both corners the four unconstrained endpoints are the first stages of the test sequencer's synchronisers, whose inputs are asynchronous.

## Equivalence

Yosys reads the cells' functions from the typical Liberty file and flattens both netlists. It then proves the routed netlist (6_final.v) against build/flow/stim_logic.v with equiv_make, equiv_simple -seq 5, equiv_induct -seq 5 and equiv_status (flow/equivalence.tcl). Tap, fill, decap and diode cells are dropped first. The cells' pin names are hidden, so that nets pair by name and registers by instance name: a pin swap in the resizer would otherwise pair pins that differ. clk2fflogic models every clock and asynchronous reset, so a register moved to another clock or reset fails the proof. We checked that the proof can fail, on copies of an earlier run's routed netlist: one with a nand2 changed to a nor2, and one with a negative-edge register moved onto the TCLK tree. Each left points unproven.

## Results

`signoff sim signoff/stim.toml flow --corner tt`, 2026-12-21 06:04 UTC, on the RTL as it stood then:

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | flow_drc, met |
| slack_slow_ns | 0.2069 ns (hold; setup 37.40 ns) | slack_slow, met |
| slack_fast_ns | 0.1392 ns (hold; setup 39.21 ns) | slack_fast, met |
| equivalence_unproven | 0 of 231 points | |

At both corners the worst hold slack is a removal check, from the test sequencer's run register to the reset pins of its other registers. The worst setup slack is SCAN_EN into the TCLK registers. The routed block has 307 cells, 42 of them registers, with 434 fill and 67 tap cells besides. The run took 272 s of wall time: 221 s in the ORFS steps (pin access and global route 67 s, detailed route 104 s), and the rest in make logic, the GDS merge, the two timing sessions and the proof.

## Open points

- The pulse registers leave reset straight from RST_N with no synchroniser. The false path from RST_N holds only while CLK is stopped whenever RST_N rises. If CLK can run at that moment, the RTL needs a reset synchroniser on CLK, as the test sequencer has on TCLK.
- Parasitics come from the flow's single nominal extraction at both corners, not from RC corners.
