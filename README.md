# geode-stim

One biphasic constant-current stimulator channel for an implantable neuromodulation chip, in SKY130. It drives one electrode pair, resistive or charge-storing, with up to 1.125 mA in 75 uA steps from a fixed HVDD of 9 to 10 V, and idles at a few nA. The channel is an electrode-invariant modified H-bridge: a 4-bit current DAC under a 5 V cascode, low-side ground and DAC switches, high-side switches with their own level shifters, and a continuous-time dropout comparator that hands the return from ground to HVDD during the balancing phase, so a charged double-layer capacitance never pushes a terminal above HVDD or below ground. The DAC, the cascode and the low-side switches are drawn as one common-centroid core and simulated after extraction. For production test, a sequencer runs one first phase at code 1 into an on-chip dummy electrode and scans out the count to dropout. A real-number model of the channel, with its parameters from block runs at each corner, runs around the RTL for the logic's bench and for longer electrode sweeps.

```
 HVDD ───────────┬──────────────────────────────┬───────────
            SWH0 │ pfet_g5v0d10v5          SWH1 │            stim_highside  (ON0, ON1: gate state)
                 │                              │
   E0 ───────────┼──────── electrode ───────────┼─────────── E1
        ┌── SWG0 ┤ to GND                  SWG1 ├ ──┐        stim_lowside   (GON0, GON1: gate state)
        │   SWD0 ┤                         SWD1 ├   │        SWD in isolated p-wells over deep n-wells
        │        └────────────── DT ────────────┘   │
        │                        │ nfet_g5v0d10v5, gate at LVDD        stim_cascode
        │                        DX ───────────────►│── stim_comp ──► CMP
        │                        │ 4-bit cascoded sink ◄── IREF        stim_dac
        └──────── stim_core, drawn (layout/stim_core.tcl) ───┘
   E1 ── 20 kOhm ── 20 pF ── TL ──┬── T_D to DT                       stim_dummy (production test)
                                  └── T_G to GND
 CLK RST_N STATE[1:0] POL CODE[3:0] ──► stim_logic (sky130_fd_sc_hd): ──► switch, DAC and comparator controls
 TEST TCLK SCAN_EN ──► SCAN_OUT           stim_ctrl, the pulse logic, and stim_test, the test sequencer
```

## Results

Every figure is from `signoff run` (signoff 1.6c) on signoff/stim.toml and signoff/core.toml in a fresh clone through .ci/run with an empty HOME, on commit c4362dc (later commits change documents only). On 8 cores the run took 1,900 s of wall time and 10,282 s of CPU time (GNU time's user time around `make test`, every simulation, build and tool included; 255 s more of system time); its longest simulation was pulse_rc at ff_hot, 1,117 s of ngspice. .ci/run prints all three. core ends in SIGNOFF PASS: DRC and LVS clean, its extraction, core_full_scale, and its layout fault caught. stim ends in SIGNOFF OPEN: 38 of 44 rows met, and the six missed (lv_rating, junction, channel_lv, exit_lv, exit_junction, register_moves) all stand in signoff/pending with their reasons. Its three faults (two in circuits, one in the logic) are caught. The core (stim_dac, stim_cascode, stim_lowside) is simulated from its extracted layout, capacitance only (make layout). stim_highside, stim_comp and stim_dummy are schematics with estimated wire loads. pulse_rc, the reference run of the whole channel, and idle simulate the logic as the kit's cells extracted from their own layout, with TEST, TCLK and SCAN_EN tied low in pulse_rc as it drives them, which the Makefile proves equal to the whole netlist. exits, pulse_r and the transistor runs of model and testmode run the same gate netlist event-driven in Icarus inside ngspice, between extracted kit cells on every pin of the logic (doc/cosim.md), because their rows judge only the channel's own devices. Every run that simulates the logic's registers as kit cells counts the registers that move without their edge (rows register_moves, register_misses and idle_register_moves). The rows fire_mismatch and startup_* run on the leaf schematics. model and testmode compare the model, from each corner's block runs, with the whole channel on transistors. logic_* run the RTL in Icarus around the model, and flow_drc and slack_* come from the kit's stock OpenROAD flow.

Limits are the specification's. The rows channel_*, rest_grounded, register_*, idle_register_moves, exit_*, startup_* and fire_mismatch are the project's own. They hold the channel's own devices apart from the kit cells, hold the logic's registers to their own edges, cover every way into rest and the start-up of self-biased blocks, and check the firing point under mismatch. A range is the spread over the row's cases or samples at that corner, and a blank cell is a corner that the row does not name. Rows marked pending stand in signoff/pending with their reasons. signoff/pending also holds the open design findings that no row judges: the high-side switches' power-up order, the ground order beyond compliance, a second off sense for the high-side switches, the dummy after a one-clock rest, a pulse started too soon after a production test, and the DAC's overshoot at the start of phase 2, which hands over early on 2 kOhm + 33 nF (doc/electrode_sweep.md).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| main_tt | pulse_rc q_err_pct (%) | 5 | 1.07 |  |  |  | extracted core | met |
| main | pulse_rc q_err_pct (%) | 5 | 1.07 | 1.58 | 1.38 | 0.627 | extracted core | met |
| full_scale | pulse_r fs_err_pct (%), HVDD 9.0 V | 5 | 0.249 | 0.753 | 0.555 | 0.157 | extracted core, logic event-driven | met |
| core_full_scale | core fs_err_pct (%), core alone, HVDD 9.0 V | 5 | 0.244 | 0.748 | 0.549 | 0.162 | extracted core | met |
| dnl | dnl_lsb (LSB), 30 mismatch samples | 0.5 | 0.00845 to 0.0615 |  |  |  | extracted core | met |
| inl | inl_lsb (LSB), 30 mismatch samples | 0.5 | 0.00779 to 0.033 |  |  |  | extracted core | met |
| lv_rating | lv_max_v (V), kit cells included | 1.98 | 2.31 | 2.18 | 2.1 | 4.13 | extracted core, extracted kit cells | missed, pending |
| channel_lv | lv_analog_max_v (V), channel devices | 1.98 | 1.93 | 1.73 | 1.72 | 2.14 | extracted core | missed, pending |
| channel_hv_vgs | hv_vgs_analog_max_v (V), channel devices | 5.5 | 5.11 | 5.13 | 5.12 | 5.18 | extracted core | met |
| channel_hv_vds | hv_vds_analog_max_v (V), channel devices | 10.5 | 9.55 | 9.03 | 9.02 | 10 | extracted core | met |
| hv_vgs | hv_vgs_max_v (V) | 5.5 | 5.11 | 5.13 | 5.12 | 5.18 | extracted core | met |
| hv_vds | hv_vds_max_v (V) | 10.5 | 9.55 | 9.03 | 9.02 | 10 | extracted core | met |
| junction | fwd_max_v (V), kit cells included | 0.3 | 0.538 | 0.57 | 0.496 | 0.416 | extracted core, extracted kit cells | missed, pending |
| channel_junction | fwd_analog_max_v (V), channel devices | 0.3 | 0.195 | 0.205 | 0.162 | 0.167 | extracted core | met |
| net_charge | net_q_pct (%) | 1 | 0.000154 | 0.000959 | 0.000798 | 0.000722 | extracted core | met |
| fire | fire_v (V) | 0.1 to 0.25 | 0.153 | 0.167 | 0.181 | 0.137 | extracted core | met |
| recover | recover_us (us) | 1 | 0.0821 | 0.089 | 0.0976 | 0.275 | extracted core | met |
| rest_grounded | rest_open_ns (ns) | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| register_moves | pulse_rc register_moves (moves), kit cells | 0 | 0 | 0 | 0 | 1 | extracted core, extracted kit cells | missed, pending |
| register_misses | pulse_rc register_misses (edges), kit cells | 0 | 0 | 0 | 0 | 0 | extracted core, extracted kit cells | met |
| idle_register_moves | idle register_moves (moves), kit cells | 0 | 0 | 0 | 0 | 0 | extracted core, extracted kit cells | met |
| idle | i_na (nA) | 100 | 6.99 |  |  |  | extracted core | met |
| model | model q_err_pct (%), scaled series-RC pulse | 3 | 0.752 | 0.693 | 0.8 | 0.843 | model against transistors, extracted core, logic event-driven | met |
| testmode | testmode count_err (counts), HVDD 9.0 V | 2 | 1 | 1 | 1 | 1 | model against transistors, extracted core, logic event-driven | met |
| logic_bench | logic failures (checks) | 0 | 0 |  |  |  | RTL and model | met |
| logic_reset | logic reset_unknown (outputs) | 0 | 0 |  |  |  | RTL | met |
| flow_drc | flow route_violations | 0 | 0 |  |  |  | routed logic | met |
| slack_slow | flow slack_slow_ns (ns), 5% derate | 0 at least | 0.394 |  |  |  | routed logic | met |
| slack_fast | flow slack_fast_ns (ns), 5% derate | 0 at least | 0.198 |  |  |  | routed logic | met |
| exit_low | exits e_low_v (V), 20 cases | -0.3 at least | -0.179 to -0.0177 | -0.17 to -0.0178 | -0.155 to -0.0218 | -0.147 to -0.0185 | extracted core, logic event-driven | met |
| exit_high | exits e_high_v (V) above HVDD, 20 cases | 0.25 | -0.179 to 0.113 | -0.176 to 0.0562 | -0.207 to 0.0424 | -0.187 to 0.124 | extracted core, logic event-driven | met |
| exit_lv | exits lv_analog_max_v (V) | 1.98 | 1.83 to 1.92 | 1.64 to 1.74 | 1.64 to 1.72 | 2.01 to 2.14 | extracted core, logic event-driven | missed, pending |
| exit_hv_vgs | exits hv_vgs_analog_max_v (V) | 5.5 | 5.09 to 5.16 | 5.23 to 5.37 | 5.11 to 5.16 | 5.15 to 5.19 | extracted core, logic event-driven | met |
| exit_hv_vds | exits hv_vds_analog_max_v (V) | 10.5 | 9.51 to 9.61 | 9.01 to 9.06 | 9.01 to 9.04 | 10 to 10.1 | extracted core, logic event-driven | met |
| exit_junction | exits fwd_analog_max_v (V) | 0.3 | 0.179 to 0.24 | 0.221 to 0.244 | 0.143 to 0.213 | 0.168 to 0.377 | extracted core, logic event-driven | missed, pending |
| fire_mismatch | fire_v (V), 30 mismatch samples | 0.1 to 0.25 | 0.145 to 0.163 | 0.16 to 0.18 | 0.174 to 0.193 | 0.129 to 0.145 | schematic blocks | met |
| startup_dac | settle_en_us (us) | 1 | 0.737 | 0.627 | 0.696 | 0.724 | schematic | met |
| startup_dac_cascode | cascode_en_us (us), CAS after EN | 1 | 0.583 | 0.587 | 0.512 | 0.755 | schematic | met |
| startup_dac_ramp | settle_ramp_us (us) | 11 | 8.29 | 9.84 | 9.14 | 7.1 | schematic | met |
| startup_dac_ramp_cascode | cascode_ramp_us (us), CAS from the ramp | 11 | 8.66 | 9.82 | 9.3 | 8.42 | schematic | met |
| startup_dac_ramp_state | ramp_match_pct (%), ramp against enable | 0.5 | 0 | 0 | 0 | 0 | schematic | met |
| startup_highside | leak_ua (uA), supplies together | 1 | 0.0475 to 0.0678 | 0.0473 to 0.0672 | 0.0486 to 0.0685 | 0.0481 to 0.0683 | schematic | met |
| startup_highside_report | on_max_v (V), ON0 and ON1, supplies together | 0.2 | 6.28e-07 to 9.41e-07 | 5.17e-08 to 8.69e-07 | 1.09e-06 to 1.14e-06 | 5.25e-05 to 5.35e-05 | schematic | met |
| startup_highside_vgs | hv_vgs_analog_max_v (V), supplies together | 5.5 | 5 | 5 | 5 | 5 | schematic | met |
| startup_highside_junction | fwd_analog_max_v (V), supplies together | 0.3 | 0.0334 to 0.0552 | 0.0878 to 0.0996 | 0.0355 to 0.0562 | 0.0132 to 0.0365 | schematic | met |
| overhead | overhead_ua (uA), stretch | 120 | 34 |  |  |  | extracted core | met (stretch) |
| idle_fast | i_na (nA), stretch | 1000 |  |  |  | 323 | extracted core | met (stretch) |

The datasheet (doc/datasheet.md) describes the channel, its pins, its sequences, the production test and the overstress monitor. doc/stim_core.md describes the drawn core, doc/stim_dummy.md the dummy electrode, doc/model.md the model and its block runs, doc/logic_bench.md the logic's bench, doc/flow.md the flow, doc/exits.md the exit cases and doc/crossed_corners.md the block benches at the crossed corners. doc/design_review.rst holds the review findings and the run that covers each. doc/failures/ keeps a note for each design failure met on the way.

## Commands

    make pulse    # one full-scale pulse on 1 kOhm + 33 nF at typical, printed and plotted to build/pulse/
    make test     # the whole check: tool tests, the logic and layout builds, and signoff run on every configuration

`make test` is what CI runs (.ci/run). Other targets: `make logic` (Yosys onto sky130_fd_sc_hd, the SPICE netlists of kit cells, the proof that the pulse benches' netlist equals the whole one, and the event-driven logic of doc/cosim.md), `make layout` (the core's GDS and its extraction into build/layout/), `make flow` (the logic through the kit's stock OpenROAD flow), `make sweep` (full-scale pulses on a range of series-RC electrodes on the model, two on transistors, kept in doc/electrode_sweep.md), `make crossed` (the block benches at the crossed corners, benches/crossed.toml), `make resets` (a whole pulse with a reset and the clock stopped in each phase), `make order` (pulse_rc at typical under the other linear solver and with the netlists' element order reversed, doc/order.md), `make tools-test`. tools/kit_cells.py writes the logic's kit cells into signoff/stim.toml after an RTL change.

## Tools

The project needs ngspice 45, Yosys with the kit's Liberty, Icarus Verilog for the logic's bench and the model, OpenROAD and the OpenROAD flow scripts ($FLOW_HOME) for the logic's flow, Magic, Netgen and KLayout for the core's layout, Python 3 with the packages in requirements.txt, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command, which holds every bench figure to the specification's rows (signoff/stim.toml with the locked signoff/stim.limits.toml, and signoff/core.toml with the locked signoff/core.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and every open item stands in signoff/pending, which CI prints.
