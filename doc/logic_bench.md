# Logic bench

benches/logic/ checks stim_logic (rtl/) in Icarus around the channel's real-number model (model/stim_channel_model.sv), so that the senses ON0, ON1, GON0, GON1 and CMP answer the logic's own drives with the model's delays, and the terminals move as the electrode and the dummy make them. The bench gives the rows logic_bench (figure logic.failures) and logic_reset (logic.reset_unknown), both at tt only.

## Bench

| File | Contents |
|---|---|
| logic_bench.sv | top `logic_bench`: one case a run, chosen by `+case=NAME`; `+list` prints every case with the model plusargs it needs |
| logic_reset.sv | top `logic_reset`: power-up and reset, one case a run |
| known_misses.txt | cases that fail on a known fault of the design, printed as `known_miss` and not counted |
| run.sh | compiles both tops, runs every case two at a time, prints `failures = N` and `reset_unknown = N` |

Every run uses the model at 5 ns steps. CLK runs at 1 MHz and STATE moves 50 ns after a rising edge. TCLK runs at 20 MHz, as in the transistor test. Every input but CLK starts unknown, and RST_N falls at 1 ns with every sense off, so the polarity register clears as at power-up. The sequencer's asynchronous clear acts on an edge of RST_N and TEST in Icarus and on a level in silicon, so an input held low from time 0 would leave it unknown with TCLK stopped.

Pulse cases run on 1 kOhm + 3.3 nF, the tenfold scaling of 33 nF that model/bench.py also uses, at code 15 unless the table says otherwise. The interphase adds about 1.8 nC while SWH_R still conducts with SWG_A closed, a fixed charge that a 100 us phase hardly notices and a 5 us phase does. The model's DAC takes about 3.5 us over its last 0.3 V before CMP on 3.3 nF, and the phase 2 current then undoes the 0.6 V left at CMP in about 1.8 us. So the cases up to phase 2 before the handover start with five clocks of phase 1 (1.5 to 2.1 V on the electrode at the exit), the cases after the handover with three, and phase 2 runs until CMP and ends within 1.5 us of it.

## Cases

Each pulse case is named by its exit. POL 0 and 1, and CLK running (`_run`) or stopped at its level before the exit (`_stop`), make four cases of each exit in the first table. The CODE input changes after phase 1 starts in every exit case, and POL and CODE in the pulse cases, to show that both are taken at the start of phase 1.

| Case | Exit into rest from a charged electrode |
|---|---|
| pulse_pol0, pulse_pol1 | whole pulse, POL 0 code 15 and POL 1 code 11, with the handover; end of phase 2 with CLK running |
| end_phase2_pol*_stop | STATE to REST after the handover, CLK stopped after the falling edge that takes it |
| reset_phase1, reset_interphase, reset_phase2_before | RST_N low 300 ns after a rising edge, STATE held |
| reset_phase2_after | RST_N low 500 ns after CMP, STATE held |
| illegal_phase1 | STATE 01 to 11 |
| illegal_interphase | STATE 10 to 01 |
| illegal_phase2_before, illegal_phase2_after | STATE 11 to 10, before and after the handover |

| Case | STATE sequence (POL 0, code 6 unless named) |
|---|---|
| skip_rest_interphase, skip_rest_phase2 | REST to INTERPHASE, REST to PHASE2; the second then takes a short pulse |
| skip_phase1_rest, skip_interphase_rest | PHASE1 to REST, INTERPHASE to REST |
| back_phase2_phase1 | PHASE2 to PHASE1, the walk on, then a short pulse |
| glitch_rest_phase1, glitch_phase1_phase2, glitch_phase1_rest, glitch_interphase_rest, glitch_phase2_rest | one clock of the second state, then back; glitch_phase1_phase2 then takes a short pulse, glitch_phase1_rest a pulse up to the handover |
| reset_phase1_new_pol | POL changes during phase 1, then RST_N low in phase 1 with STATE held and CLK running |
| reset_phase1_turn_on | RST_N low 100 ns after the rising edge that closes SWH_R |
| reset_phase2_turn_on | RST_N low 100 ns after CMP |
| long_phase2 | PHASE2 held four clocks past CMP |

The production-test cases run with `+no_electrode`: E0 and E1 carry only their pads, as the test is specified.

| Case | Production test |
|---|---|
| test_dropout | typical model at its default HVDD of 9.5 V: a whole test and its scan-out, a second test stopped by TEST in COUNT, and a third that must give the first result within one count |
| test_no_dropout | tests/cases/logic_no_dropout.txt (cmp_vt -0.1 V, so CMP never rises): fired 0, count 127 |
| test_reset_STEP, test_low_STEP | RST_N or TEST low in IDLE, OPEN, PRESET, COUNT, EXIT or DONE (during the scan-out) |
| powerup_stopped, powerup_running | logic_reset: inputs undriven, then unknown, RST_N low with TEST low, clocks stopped or running |
| powerup_stopped_test, powerup_running_test | the same with TEST high; with clocks running the test runs into PRESET |

## Checks

Continuous, at every change or every model step:

| Check | Limit |
|---|---|
| SWH0 and SWH1, drives and conduction | never both |
| SWD0 and SWD1 driven; SWH_k and SWD_k conducting | never together |
| SWH_k and SWG_k conducting, active side, SWH making (handover) | 72 ns: on_rise_ns - high_on_ns + ground_off_ns + 2 ns; 70 ns measured |
| SWH_k and SWG_k conducting, active side, SWH breaking (entry into rest after the handover) | 232 ns: high_off_ns - ground_on_ns + 2 ns; 230 ns measured |
| SWH_k and SWG_k conducting, return side or test | never |
| E0, E1 and the dummy's TL | -0.3 V to HVDD + 0.25 V at every model step |
| T_D and T_G, drives and conduction; SWG1 and SWH1 driven in the test | never together |
| Outputs after the first reset | never x or z |

On each switch event, outside the test:

| Event | Allowed when |
|---|---|
| SWG_A opens | PHASE1 with ON_R on, or PHASE2 after CMP with ON_A on |
| SWG_R closes | REST, both ON off, GON_A on |
| SWG_R opens | not in REST |
| SWH_R opens on a clocked change | GON_A on |
| SWH_A closes; SWH_R closes | PHASE2 after CMP; PHASE1 |
| SWD_A closes; SWD_R closes | PHASE1; INTERPHASE or PHASE2 |
| B not 0 | B equals the code taken at the start of phase 1 |
| CMP rises in PHASE2 | SWH_A driven 1 ns later |
| Entry into REST | 2 ns: SWG_A closed, SWH_A and SWD_A open; 100 ns: SWH_R open, and the DAC, EN and SWD_R on while ON_A reads on after a handover, off otherwise; 2 ns after ON_A reads off, off; 1.5 us: rest |

Rest is both ground switches driven and reported on, T_G on, and everything else off. The state table of the phase that a reference sequence gives (legal walk REST, PHASE1, INTERPHASE, PHASE2, REST; any other step REST until STATE reads REST) is checked 400 ns after each rising CLK edge once the phase has stood 800 ns, drives and senses:

| Phase | SWH_A SWH_R | SWG_A SWG_R | SWD_A SWD_R | B | EN | T_D T_G |
|---|---|---|---|---|---|---|
| REST | 0 0 | 1 1 | 0 0 | 0 | 0 | 0 1 |
| PHASE1 | 0 1 | 0 0 | 1 0 | code | 1 | 0 0 |
| INTERPHASE | 0 0 | 1 0 | 0 1 | 0 | 1 | 0 0 |
| PHASE2 before the handover | 0 0 | 1 0 | 0 1 | code | 1 | 0 0 |
| PHASE2, 400 ns after CMP | 1 0 | 0 0 | 0 1 | code | 1 | 0 0 |

In the test: IDLE lasts 64 to 70 counts from TEST; OPEN opens SWG1 and T_G; SWH1 and T_D close with GON1 and T_G's conduction off; PRESET lasts 32 counts; COUNT drives code 1; EXIT opens SWH1, T_D, EN and the DAC together, closes T_G one count in, and SWG1 16 counts or more in with ON1 off; DONE holds both ground switches and T_G. The scanned flag must match the model's CMP, and the count must be m + 2 within one, m being the TCLK edges of COUNT before the model's CMP rose (two synchroniser edges, then the edge that stops the count). COUNT must last the count plus one. A test stopped at any step must have SWH1, T_D, the DAC and EN off and T_G and SWG0 on 2 ns later, and rest 1.5 us later.

logic_reset counts each of the 14 output bits that reads x or z at any model step from 10 ns after RST_N falls to the end, over the four power-up cases.

## Running

    bash benches/logic/run.sh                         # from the project's root; work in build/logic_bench
    signoff sim signoff/stim.toml logic --corner tt   # the same through signoff, work in build/signoff/stim.sim.logic
    vvp -n build/logic_bench/bench.vvp +case=pulse_pol0 +step_ns=5 +electrode_c=3.3e-9   # one case

A case prints `FAIL` lines, notes and its own `failures = N`. run.sh prints every `FAIL` line, a `known_miss` line for each listed case that failed, and the totals. It exits non-zero when a compile fails, or when a case ends without its figure, and then prints no figure.

## Results

`signoff sim signoff/stim.toml logic`, 21 December 2026, on the RTL and the model in the working tree after the test cases moved to `+no_electrode`: 64 bench cases and 4 power-up cases, 0.71 ms of simulated time at 5 ns steps.

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 | 0 |
| logic.reset_unknown | 0 | 0 |
| Known misses | 4 cases, 5 failed checks in that run | not counted |
| Dropout test, typical model, no electrode on the pads | fired 1, count 52, rerun 52; the model's CMP 2.52 us into COUNT | the model's CMP, within one count |
| Test without a dropout | fired 0, count 127 | fired 0, count 127 |
| Longest SWH and SWG overlap | 70 ns making, 230 ns breaking | 72 ns, 232 ns |
| Lowest terminal, counted cases | -0.049 V (E0, E1), -0.137 V (TL, test) | -0.3 V |
| Highest terminal, counted cases | HVDD - 0.000 V | HVDD + 0.25 V |
| CPU | 3 min 21 s user, 1 min 43 s wall, two jobs | about 3 min |

The machine was shared, with a load of 5 to 7 from other jobs. There a step of the model alone took about 0.73 ms and a step of a case 1.3 to 1.7 ms, so the CPU time moves with the load.

### Known misses

reset_phase1_new_pol was a sixth: stim_ctrl loaded POL and CODE at a falling CLK edge while RST_N was low, with STATE held at PHASE1, and so turned the exit's switches round (SWG_A opened and SWG_R closed while SWH1 still conducted, E0 down to -1.94 V in the model). The load now needs RST_N high. After the fix the bench gave failures 0 with four misses (`bash benches/logic/run.sh` in the working tree, 21 December 2026).

| Case | Failed checks | Cause |
|---|---|---|
| reset_phase1_turn_on | SWH1 and SWG1 conduct together 70 ns on the return side; SWG_R reopens at rest | ON_R still reads off when the reset comes during SWH_R's turn-on, so SWG_R closes into it (pending row highside_off_sense) |
| reset_phase2_turn_on | SWG_R reopens at rest | the same at the handover: ON_A reports on after the reset and reopens SWG_R |
| long_phase2 | E1 below -0.3 V after the end of phase 2, down to -1.24 V | phase 2 held past the balance leaves the return side lower, and SWG_A grounds first (pending row ground_order_beyond_compliance) |
| glitch_phase1_rest | TL at -0.30 V, down to -0.60 V | T_G closes at once on the entry into rest while SWH_R still holds E1 up, so the dummy charges through 20 kOhm. One clock of rest does not discharge it, and with T_G open in the next pulse TL follows E1 down by the dummy's 0.76 V. |

## Fault

tests/faults/logic_handover_early.patch makes the handover open SWG_A as soon as CMP has fired, without waiting for ON_A. The configuration lists it as the fault logic_handover_early with fails = "spec:logic_bench". We applied it to a copy of rtl/, model/, benches/ and tests/ in build/logic_fault and ran run.sh there: `failures = 30`, `reset_unknown = 0`. All 12 counted cases that reach the handover fail "PHASE2: SWG_A opened before ON_A reported SWH_A on", and the floating active terminal falls to -0.57 V (E0) or -0.41 to -0.55 V (E1), with TL at -0.32 V when E1 is active. `signoff run` was not run.
