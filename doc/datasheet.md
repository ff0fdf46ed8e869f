# Stimulator channel datasheet

The channel drives one electrode pair (E0, E1) with biphasic constant-current pulses of 0 to 1.125 mA in 75 uA steps, from LVDD 1.62 to 1.98 V and HVDD 9.0 to 10.0 V over 0 to 70 C. It is an electrode-invariant modified H-bridge: the balancing phase first discharges the electrode through the active side's ground switch and the current DAC, and a continuous-time comparator hands the return from ground to HVDD once the DAC-side terminal falls to about 0.15 V. The scheme follows "High-Voltage Compliant, Electrode-Invariant Neural Stimulation Electronics Compatible with Low-Voltage, Bulk-CMOS Integration" (Sections 2.3 and 3.1), with a fixed HVDD.

Figures below are from ngspice runs of the channel with the core (stim_dac, stim_cascode, stim_lowside) drawn and extracted (capacitance only), and the other blocks as schematics with estimated wire loads. Each table names its run and says whether the core was extracted. The logic's kit cells are simulated from the kit's own layout, extracted with their junctions and capacitance.

## Blocks

| Block | File | Devices | Job |
|---|---|---|---|
| stim_dac | cells/stim_dac.spice | nfet_01v8, pfet_01v8 | 4-bit binary-weighted cascoded sink, 15 unit instances of 75 uA, reference mirror from IREF, 5 uA comparator bias on IBC, power-down |
| stim_cascode | cells/stim_cascode.spice | nfet_g5v0d10v5 | holds DX at LVDD - Vt whatever DT does |
| stim_lowside | cells/stim_lowside.spice | nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_01v8, pfet_01v8 | SWG0/1 to ground, SWD0/1 to DT in switched isolated wells, LVDD-to-VHL drivers, ground-switch gate sense GON0/1 |
| stim_highside | cells/stim_highside.spice | pfet_g5v0d10v5, nfet_g5v0d10v5 | SWH0/1 to HVDD, HVDD/VHL latches, gate sense ON0/1 |
| stim_comp | cells/stim_comp.spice | pfet_01v8, nfet_01v8, res_high_po | dropout comparator, VT = 2.5 uA x 51 kOhm at DX |
| stim_logic | rtl/stim_logic.sv, rtl/stim_ctrl.sv, rtl/stim_test.sv | sky130_fd_sc_hd (Yosys) | the pulse logic (state decoding, break-before-make, handover latch, exit sequence) and the production-test sequencer, which drives the switches while a test runs |
| stim_core | cells/stim_core.spice, layout/stim_core.tcl | the three blocks above | the drawn core: common-centroid DAC array, mirrored switch pairs, split cascode, deep n-wells (stim_core.md) |
| stim_dummy | cells/stim_dummy.spice | res_high_po, cap_mim_m3_1, nfet_g5v0d10v5, stim_lowside_driver | on-chip dummy electrode for the production test: 20 kOhm and 20 pF from E1, switched by T_D to DT and by T_G to ground (stim_dummy.md) |
| stim_channel | cells/stim_channel.spice | | the top: core, high side, comparator, gate netlist, deep n-well junctions, wire estimates |

The block notes (stim_dac.md, stim_comp.md, stim_highside.md, stim_lowside.md, stim_core.md, stim_dummy.md) give each block's ports, sizes and block-bench figures.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| E0, E1 | io | 0 to HVDD + 0.25 V | electrode terminals |
| HVDD | supply | 9.0 to 10.0 V | stimulus supply |
| VHL | supply | HVDD - 5 V | low rail of the high-side drivers and gate rail of the low-side switches; it must follow HVDD up, in proportion or held at ground until HVDD passes 5 V |
| LVDD, GND | supply | 1.62 to 1.98 V | core supply, ground and substrate; LVDD must ramp together with HVDD and VHL |
| IREF | in | 15 uA into the pin | reference current |
| CLK | in | LVDD, 1 MHz | pulse clock, stopped at rest |
| RST_N | in | LVDD | asynchronous reset to rest |
| STATE[1:0] | in | LVDD | 00 rest, 01 phase 1, 10 interphase, 11 phase 2, changed just after a rising edge of CLK |
| POL | in | LVDD | 0: E0 is the active electrode (DAC side in phase 1), 1: E1 |
| CODE[3:0] | in | LVDD | amplitude, 75 uA a step, taken when STATE leaves rest |
| TEST | in | LVDD | production test: high runs one first phase at code 1 into the dummy electrode (stim_dummy.md) |
| TCLK | in | LVDD, 20 MHz | test clock; the test counts its periods |
| SCAN_EN | in | LVDD | once the test is done, high shifts the result out on SCAN_OUT at each rising edge of TCLK |
| SCAN_OUT | out | LVDD | the dropout flag, then the count from bit 6 down |

## Operation

![One full-scale pulse on 1 kOhm + 33 nF at tt](pulse_rc_tt.png)

The plot is `make pulse` on the working tree of 2026-12-21: pulse_rc at tt with the core extracted, drawn by tools/plot_pulse.py from the run's raw file. Its phase charges were 111.29 and 111.61 nC (q_err_pct 1.07). The logic takes phase 1 at the falling CLK edge at 10.5 us and turns SWH_R and the DAC on at 11 us; the interphase starts at 110.5 us, the DAC turns on again for phase 2 at 121 us, the comparator hands E0 over to HVDD at 183.1 us, and the closing short starts at 220.5 us. The spikes on the current come from the sequence's overlaps, which the electrode's resistor limits: at 11.0 us (-7.7 mA for 11 ns) and at 183.1 us (7.7 mA for 20 ns) a ground switch still holds the terminal that a high-side switch has just taken, until the sense reports; from 110.5 us (-5.3 mA, decaying over 0.5 us) SWG_A has closed while SWH_R opens; and at 220.5 us (-5.1 mA for about 1 ns) SWG_A closes at once while SWH_A opens. The bump at the start of phase 2 (121.06 to 121.13 us) is different: the DAC itself overshoots to 2.14 mA (failures/phase2-dac-overshoot.md, open). We read these from the run's raw file, with 1.6 mA as the mark of a spike.

The logic samples STATE on the falling edge of CLK. A switch that opens does so at once, and a switch that closes waits for the next rising edge, except where a sense hands one switch to the next. A is the active electrode and R the return.

| State | SWH_A | SWH_R | SWG_A | SWG_R | SWD_A | SWD_R | DAC | Bias, comparator |
|---|---|---|---|---|---|---|---|---|
| rest | off | off | on | on | off | off | off | off |
| phase 1 | off | on | off | off | on | off | CODE | on |
| interphase | off | off | on | off | off | on | off | on |
| phase 2, before the handover | off | off | on | off | off | on | CODE | on |
| phase 2, after the handover | on | off | off | off | off | on | CODE | on |

- Into phase 1, SWD_A closes at the falling edge while SWG_A still holds E_A, and SWG_R opens. At the next rising edge SWH_R, the DAC and the bias turn on, and SWG_A opens once ON_R reports SWH_R on.
- Into the interphase or rest, SWG_A closes at once and SWH_R opens once GON_A reports SWG_A on. One gate sense (ON0, ON1, GON0, GON1) reads on at every moment of a pulse, so the polarity register, which clears only with RST_N low and all four senses off, holds through every exit.
- The handover is asynchronous and makes before it breaks. CMP sets the handover latch, which closes SWH_A at once and opens SWG_A once ON_A reports SWH_A on.
- Rest is entered at the end of phase 2, on RST_N, and on any STATE sequence other than rest, phase 1, interphase, phase 2, rest. Before a handover the return side of the electrode is the higher, so SWG_R closes last, once GON_A reports SWG_A on and both high-side switches report off.
- After a handover SWG_A closes at once and overlaps SWH_A while it opens, and the DAC and SWD_R stay on until ON_A reports SWH_A off. Stopping the DAC first would leave E_R at HVDD plus the electrode's residual voltage.
- DX is held at ground by a 5 V clamp whenever the bias is off.
- Each SWD sits in an isolated p-well that is tied to DX while the switch is on and to ground while it is off, over a deep n-well tied to LVDD. The switch carries up to 7 V in saturation, and its impact-ionisation current then returns to the DAC instead of the substrate, so the DAC alone sets the electrode current.

## Production test

With TEST high and TCLK at 20 MHz, the sequencer (rtl/stim_test.sv) runs one first phase at code 1 into the on-chip dummy electrode (stim_dummy.md), at HVDD 9.0 V, with no electrode on E0 and E1, STATE at rest and CLK stopped. It counts TCLK periods from the DAC turning on until the comparator fires.

| Step | Counts | Switches | Leaves when |
|---|---|---|---|
| idle | 64 of unbroken rest | rest: SWG0, SWG1, T_G closed | the four senses have read rest for 64 counts, so the dummy is empty |
| open | until GON1 | SWG0 closed, SWG1 and T_G open | GON1 reads off |
| preset | 32 | SWG0, SWH1, T_D closed, bias and comparator on, DAC off | the dummy has followed E1 up and DX has settled above the threshold |
| count | up to 127 | as the preset, DAC at code 1 | CMP, through a two-flop synchroniser, or a count of 127 |
| exit | 16 and ON1 | SWH1, T_D, DAC and bias off at once; T_G closes one count in | SWH1 reports off after at least 16 counts |
| done | | SWG0, SWG1 and T_G closed | TEST low |

In done, SCAN_OUT shows the dropout flag. Each rising TCLK edge with SCAN_EN high then shifts the next bit out, the count from bit 6 down, so the tester reads SCAN_OUT at the falling edges: the flag before the first shift and then seven count bits. A test reaches done within about 260 TCLK periods (13 us) of TEST rising. RST_N or TEST falling at any step stops the test at once, and the pulse logic's rest rules then ground the electrode with E0 as the active side and T_G closed at once. The result is lost, so the scan must come before TEST falls. Keep STATE at rest while TEST is high, and start no pulse within 5 us of TEST or RST_N falling: a test stopped late in its count leaves up to 9 V on the dummy, which drains through T_G with a time constant of 0.4 us once SWG1 grounds E1, and a pulse that opens T_G sooner pulls TL below ground. Both rules come from a review worked by hand (design_review.rst, findings 33 and 38); no bench runs either sequence yet (signoff/pending, pulse_after_test).

Outside the test, T_D is open and T_G follows the pulse logic: closed at rest and open from the first edge of a pulse, so that the dummy floats on E1 and draws no current through the electrode. A rest of one clock between pulses leaves the dummy partly charged (signoff/pending, dummy_short_rest).

The count window comes from the model. The bench `testmode` (working tree of 2026-12-21, extracted core, `signoff sim signoff/stim.toml testmode --corner C`) ran the model from each corner's block runs at HVDD 9.0 V and the whole channel on transistors:

| Corner | Model count | Transistor count | Transistors, DAC on to CMP (us) | Dropout flag |
|---|---|---|---|---|
| tt | 44 | 43 | 2.08 | 1 |
| ss_cold | 48 | 47 | 2.29 | 1 |
| ss_hot | 48 | 47 | 2.27 | 1 |
| ff_hot | 40 | 39 | 1.88 | 1 |

The CI run that the README names gave the same counts at every corner. The model's window is 40 to 48 counts. The transistors count one fewer than the model at every corner, within the 2 counts that the row testmode allows, so a good part counts 38 to 50 with the dropout flag set, and that is the test's limit. A count of 127 with the flag clear means that the comparator never fired.

## Model

model/stim_channel_model.sv is a real-number model of the analog blocks, with the series-RC electrode and the dummy, that runs around the RTL in Icarus (model.md). Its parameters come from block runs at each corner that the benches `model` and `testmode` make through the corner's netlists. The bench `model` compares the phase charges of one full-scale pulse on the model and on the whole channel, on an electrode scaled in time: 1 kOhm + 3.3 nF with 10 us phases gives the voltages of 1 kOhm + 33 nF with 100 us phases in a tenth of the time.

![DAC current against the DAC-side terminal voltage](dac_corners.png)

The plot is the DAC path's current at full scale against the DAC-side terminal voltage, SWD0 closed, from the model's block run (model/blocks/dac_path.sp) at each corner of the CI run, with the core extracted (tools/plot_dac.py). The current is within 2% of its final value above about 0.15 V, and the comparator fires with DX at its threshold, below the knee.

Longer electrode sweeps run on the model: `make sweep` runs nine series-RC electrodes at full scale on the model from the tt block runs, two of them also on transistors, and keeps its table, failures included, in electrode_sweep.md. The table kept was made on 2026-12-21 by model/sweep.py on the model bench's run folder of a first `make sweep`, whose transistor case 1 kOhm + 10 nF had stopped at reltol 1e-4 (failures/sweep-timestep.md); the transistor cases now run at the default reltol.

| Finding | Model | Transistors (tt, extracted core) |
|---|---|---|
| 200 Ohm + 10 nF and 1 kOhm + 10 nF, beyond compliance | phase 1 ends 17 to 18 nC short; the closing short drives a terminal to -1.63 V and -1.28 V, where a junction would clamp: both fail | 1 kOhm + 10 nF: Q1 93.41 nC, lowest terminal -0.69 V, clamped by a junction: fails |
| Seven electrodes from 200 Ohm + 33 nF to 2 kOhm + 100 nF | every terminal within 0.02 V of ground and HVDD; charges within 0.3 nC of 111.5 nC. On 100 nF phase 1 leaves about 1.1 V on the capacitor, no more than phase 2's IR drop, so the comparator hands over at once at the start of phase 2 (E1 at 0.103 V and 0.040 V) | 2 kOhm + 33 nF: the DAC's overshoot at the start of phase 2 hands over 133 ns into phase 2 and holds E1 at HVDD + 0.88 V (failures/phase2-dac-overshoot.md, open) |

The model has no junctions and does not carry the DAC's overshoot at the start of phase 2, so on 2 kOhm + 33 nF it misses the early handover that the transistors show.

## Logic

The logic is stim_logic, synthesised by Yosys onto sky130_fd_sc_hd. The channel benches simulate its kit cells from the kit's own layout. The bench `logic` runs it in Icarus around the model (logic_bench.md), and the bench `flow` takes the same netlist through the kit's stock OpenROAD flow and proves the routed netlist equivalent to it (flow.md). RST_N releases the pulse registers with no synchroniser, so it must rise with CLK stopped or at least 100 ns away from a falling edge of CLK. The benches release it 0.5 us before a falling edge.

## Overstress monitor

tools/monitor.py reads the netlist that ngspice ran and the raw file of a pulse_rc run, and checks every MOSFET of the channel, the kit cells of the logic included. For each rating it prints the largest voltage held for 1 ns or longer and the instantaneous peak:

| Figure | Rating | Applies to |
|---|---|---|
| lv_max_v, lv_peak_v | 1.98 V | any two terminals of a 1.8 V device |
| hv_vgs_max_v, hv_vgs_peak_v | 5.5 V | gate to source of a 5 V device |
| hv_vds_max_v, hv_vds_peak_v | 10.5 V | drain to source of a 5 V device |
| fwd_max_v, fwd_peak_v | 0.3 V | drain and source to body of every MOSFET, every n-well to the substrate, and every kit diode (the deep n-well junctions) |

Each figure is printed twice: over every device, and with the suffix _analog over the channel's own devices without the logic's kit cells. The project's rows hold the channel's own devices to the ratings; the kit cells' figures are the locked rows lv_rating and junction.

Kit cells overshoot their rails for 5 to 15 ps on clock edges at ff_hot, so only a voltage held for 1 ns or longer counts against a rating. Every stress that the electrode drives lasts hundreds of nanoseconds or more and counts in full.

## Register moves

tools/register_edges.py reads the same netlist and raw file and follows the output of every register cell of the logic: the flip-flops, latches and clock gates of sky130_fd_sc_hd, found by name, with their pins taken from the cell's .subckt line. An output is low below 30% and high above 70% of its cell's supply (VPWR less VGND), and a move is a passage from one level to the other. A move is explained by any of these from 10 ns before the output leaves its level until one largest time step of the run after it reaches the other:

| Cause | Seen as |
|---|---|
| Active clock edge | CLK leaving its low level (rising through 30%), or CLK_N leaving its high level (falling through 70%) |
| Reset or set | RESET_B or SET_B below half the supply |
| Transparent latch | GATE above 30%, or GATE_N below 70%, of the supply |
| Clock gate | CLK leaving either level |
| Power-up | the cell's supply below 90% of its largest value in the run |
| Operating point | a move that starts in the run's first 10 ns |

The edge counts from the clock leaving its level, because at ff_hot a flip-flop's output can finish its move within the step in which its clock passes from 30% to 45% of the supply. The step after the move is allowed because ngspice retries a rejected step from the iterate that failed, so a trial step across an edge can set a register up to one step before the accepted solution brings the edge (failures/register-flips-rejected-step.md). A register that moves with no edge at all is counted.

The 10 ns exceed the largest clock-to-output and reset-to-output delay of these cells in the kit's slowest Liberty (6.74 ns for dfrtn_1 at ss, -40 C and 1.60 V, at 5 ns of input transition and 0.29 pF). Every other move is printed with its instance, time, direction, and the clock and reset voltages then, and counted as register_moves.

The tool also judges each active edge of a flip-flop whose data (D, or SCD where SCE selects it) held one level for the 10 ns before the edge, with the supply up and no reset or set within 10 ns of it; edges where an enable (DE) is low are not judged. An output that is not at that level 10 ns after the edge is printed and counted as register_misses.

A run where a register moves with no cause, or misses its edge, gives no figure that can be trusted. The rows register_moves and register_misses (pulse_rc) and idle_register_moves (idle) hold the counts to 0 at every corner; the idle bench stops its clock, so it has no edge to judge. The reset bench prints both counts too.

| Run (decks of commit 7bc7f19, extracted core, extracted kit cells) | Registers | Moves | Unexplained | Edges judged | Missed |
|---|---|---|---|---|---|
| pulse_rc, tt (read after the run) | 15 | 28 | 0 | 5,864 | 0 |
| pulse_rc, ff_hot | 15 | 28 | 0 | 5,864 | 0 |
| idle, tt / ss_cold / ss_hot / ff_hot | 42 | 4 / 4 / 42 / 0 | 0 | 0 | 0 |
| pulse_rc, tt, with `.option klu` and reltol at its default | 15 | 24 | 1 | 5,864 | 2 |

Every move of idle came in its first 6.2 us, while the supplies ramped. The last row is a copy of the deck, not a bench (failures/pulse_rc-klu-default-reltol-upsets.md).

## Exits and resets

Every way into rest (the end of phase 2; RST_N low and an illegal STATE sequence, each in phase 1, the interphase, and phase 2 before and after the handover; POL 0 and 1) is a case of the exits bench, which starts from an electrode charged as a full-scale phase 1 leaves it, and so is the end of a short balanced pulse from a discharged electrode. It judges E0, E1, the dummy's TL and the channel's own devices at every corner (exits.md). Its figures are in the README's table. `make resets` keeps the long runs of a whole pulse with RST_N falling and CLK stopping in each phase. Its four cases at tt (working tree of 2026-12-21, extracted core) held at most 1.91 V on the channel's own 1.8 V devices, 5.11 V from gate to source and 9.55 V from drain to source on the 5 V devices, and 0.22 V forward on the channel's own junctions. The kit cells held 2.12 to 2.20 V and 0.32 to 0.42 V forward, as in the pending rows lv_rating and junction.

## Results and simulation cost

Every row's figure at each corner, from `signoff run` on both configurations in a fresh clone through .ci/run, commit c4362dc, with an empty HOME. The Netlist column says what each row simulates: the extracted core (with the other blocks as schematics), with the logic as extracted kit cells or event-driven in Icarus (cosim.md), the leaf schematics, the model against the transistors, the RTL, or the routed logic. A range is the spread over the row's cases or samples; a blank cell is a corner that the row does not name. core ended in SIGNOFF PASS and stim in SIGNOFF OPEN, with the six missed rows in signoff/pending.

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

The channel benches use Gear integration and gmin at 1e-10 S. pulse_rc runs on KLU at the default reltol with steps of at most 20 ns: ngspice retries a rejected step from the iterate that failed, and longer steps near the comparator's trip set the handover register with no edge (failures/register-flips-rejected-step.md). `make order` shows its rows unchanged under the sparse solver and with the netlists' element order reversed (order.md). pulse_r, the exits and the transistor runs of model and testmode run the logic event-driven in Icarus at the default reltol (cosim.md). The smaller benches' settings and their cost are in cost.md.

The CI run that the README names took 1,900 s on 8 cores and 10,282 s of CPU time in all (GNU time's user time around `make test`). Cost by bench, as CPU time where we have it:

| Bench | Runs in the check | CPU s a run | CPU s in all | From |
|---|---|---|---|---|
| pulse_rc | 4 | 981 to 1,117 | 4,202 | ngspice's analysis time in the CI run, one run a core, so about its CPU time |
| exits | 80 | 17 | 1,360 | cost.md, tt |
| testmode | 4 | about 280 (65 to 86 of them the transistor run) | about 1,100 | the transistor run's analysis time in the CI run, and about 200 s of block runs (cosim.md) |
| model | 4 | about 280 | about 1,100 | cosim.md, tt |
| idle | 4 | 58 to 166 | 476 | analysis time in the CI run |
| pulse_r | 8 (4 and its fault) | 31 to 38 | about 270 | analysis time in the CI run |
| fire | 240 | 1.0 | 240 | cost.md, tt |
| dnl | 30 | 5.5 | 165 | cost.md, tt |
| startup_dac, startup_highside, core | 16 | 1 to 3 | 30 | cost.md, tt |

The rest of the CPU time is signoff's own work (extraction of the kit cells and the core, DRC, LVS), the logic and layout builds, the flow (about 300 s) and the logic bench (about 180 s).
