# Channel model

model/stim_channel_model.sv is a real-number model of the channel's analog blocks. It takes the logic's drives (H0, H1, G0, G1, D0, D1, B, EN, T_D, T_G) and returns the senses (CMP, ON0, ON1, GON0, GON1), so the logic that runs around it is the RTL itself: stim_logic in Icarus. The model reads its parameters from block runs at one corner and is compared with the whole channel on transistors by the bench `model` (row model) and the bench `testmode` (row testmode).

## Equations

The model solves seven nodes (E0, E1, the electrode's inner node, the dummy's inner node, TL, DT and DX) by backward Euler with a fixed step of 1 ns, with Newton iterations on its nonlinear elements at each step.

| Element | Model |
|---|---|
| Electrode | R from E0 to the inner node, C from there to E1; 250 fF on each terminal, as in the channel's wire loads. `+no_electrode` leaves only the 250 fF, as in the production test |
| Dummy | R from E1 to its inner node, C from there to TL, TL's own capacitance |
| SWH0, SWH1 | a resistor to HVDD, conducting `high_on_ns` after H rises and released `high_off_ns` after it falls |
| SWG0, SWG1, T_G | a resistor to ground, with their own delays |
| SWD0, SWD1, T_D | an NMOS pass device with its gate at VHL: a resistor while both sides lie below `switch_clamp_v`, a follower that holds DT at most at that voltage while the terminal is above it |
| Cascode | the same pass device from DT to DX, clamped at `cascode_clamp_v` of the running code |
| DAC | a current sink at DX, from tables of the current against DX at code 1 and at code 15 (other codes scale the nearer table), once the bias has been on for `bias_on_ns` and the code for `dac_on_ns`; DX held to ground through 2 kOhm while EN is low |
| Comparator | CMP rises `cmp_rise_ns` after DX falls below `cmp_vt` with the bias on, and falls `cmp_fall_ns` after it rises above |
| Senses | ON and GON follow H and G after their own rise and fall delays |

The sag before the handover comes from the DAC table: as the DAC-side terminal falls, DX follows it below the cascode's clamp and the current falls off the table's knee until DX reaches the threshold.

## Block runs

model/bench.py runs the decks of model/blocks/ through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the extracted core and the schematic blocks are the ones of the channel benches, and writes model_parameters.txt in the run's folder.

| Deck | Case | Parameters |
|---|---|---|
| dac_path | DC sweep of E0 from 4 V down to 0, SWD0 closed, codes 15 and 1, comparator on DX | current tables, `cmp_vt`, both clamps, `path_r`, `cascode_r` |
| caps | admittance of DT and of DX at 1 MHz, DAC off | `dt_c`, `dx_c` |
| switches | SWH1 into 6.2 kOhm, SWG0 on E0 pulled to 3 V through 1 kOhm, DAC code and SWD0 edges | switch resistances and delays, sense delays, `dac_on_ns`, `path_*_ns` |
| bias | EN and code rise with DT held low, DT released 30 ns later, as at the start of phase 1 | `bias_on_ns` |
| comp_delay | E0 ramped down at the pulse's slope (0.34 V/us) and at the test's (3.75 V/us) | `cmp_rise15_ns`, `cmp_rise1_ns`, `cmp_fall_ns` |
| dummy | admittance at E1 with TL held, at TL, T_D and T_G on | `dummy_r`, `dummy_c`, `tl_c`, `test_path_r`, `test_ground_r` |

The block runs take about three minutes a corner. The bench `testmode` makes them at HVDD 9.0 V, as the test is specified. The bench `model` makes them at the corner's HVDD.

Typical figures (`signoff sim` of the bench `model` at tt, working tree of 2026-12-21, extracted core):

| Parameter | tt | Parameter | tt |
|---|---|---|---|
| SWH on | 176 Ohm | SWG on | 15.1 Ohm |
| SWD on, below its clamp | 15.8 Ohm | cascode | 16.6 Ohm |
| SWD clamp (DT at 75 uA) | 3.30 V | cascode clamp at 1.125 mA | 0.79 V |
| threshold at DX | 0.124 V | comparator delay, pulse slope | 34.7 ns |
| DT, DX capacitance | 0.54 pF, 4.95 pF | dummy | 19.98 kOhm, 19.97 pF |
| T_G on | 211 Ohm | T_D on | 199 Ohm |
| SWH on, ON report | 18.5 ns, 25.5 ns | bias at phase 1 | 29 ns |

## Agreement with transistors

The bench `model` runs one full-scale pulse with POL 0 on both the model and the whole channel. The electrode is scaled in time, 1 kOhm + 3.3 nF with 10 us phases, a 1 us interphase and a 20 us closing short, which gives the voltages of 1 kOhm + 33 nF with 100 us phases in a tenth of the time. The clock stays at 1 MHz, so its fixed latencies are ten times larger in share, and the model carries them through the RTL. Phase 1's charge is counted from STATE's step into phase 1 until 0.7 us into the interphase, and phase 2's from there until the falling edge that returns to rest. model.q_err_pct is the worse phase's error of the model against the transistors.

Working-tree runs of the bench `model` (2026-12-21, extracted core, `signoff sim signoff/stim.toml model --corner C`), before the CI run whose figures the README holds:

| Corner | Model Q1, Q2 (nC) | Transistors Q1, Q2 (nC) | q_err_pct |
|---|---|---|---|
| tt | 10.296, 10.610 | 10.279, 10.689 | 0.74 (reltol 1e-4) |
| ss_cold | 10.253, 10.556 | 10.233, 10.629 | 0.69 |
| ss_hot | 10.270, 10.570 | 10.256, 10.654 | 0.79 |
| ff_hot | 10.363, 10.642 | 10.354, 10.733 | 0.85 |

The three runs at the default reltol came before the channel benches moved to reltol 1e-4 (failures/model-agreement.md). Phase 1's charge is about 0.4 nC below 1.122 mA times its 9.5 us window, because the DAC's bias takes about 0.4 us to settle once SWG_A opens, and the model carries that as `bias_on_ns`.
