# Simulation cost of the smaller benches

The whole check (`make test`) must stay within 3 CPU-hours of simulation and 40 minutes on 8 cores, with no single simulation over 25 minutes. pulse_rc takes about 1,100 s a corner at four corners, so every other bench must cost no more than its rows need. We keep every row, corner, case and sample, and change only decks.

## What we hold the figures to

Stated before the runs after a change: a changed bench keeps its figures, at tt and at one extreme corner, to within

| Bench | Figure | Within |
|---|---|---|
| idle | i_na | 1% |
| idle | register_moves, register_misses | the same |
| exits | e_low_v, e_high_v, charge_v | 10 mV |
| exits | lv_analog_max_v, hv_vgs_analog_max_v, hv_vds_analog_max_v, fwd_analog_max_v | 20 mV |
| exits | handover | the same |
| fire | fire_v, dx_fire_v, e1_start_v | 1 mV |
| dnl | dnl_lsb, inl_lsb | 0.001 LSB |
| dnl | lsb_ua, full_scale_ma | 0.1% |
| startup_dac | settle_en_us, cascode_en_us, settle_ramp_us, cascode_ramp_us | 0.01 us |
| startup_dac | i_en_ua, i_ramp_ua, cascode_en_v, cascode_ramp_v | 0.1% |
| startup_dac | ramp_match_pct | 0.01 points |
| startup_highside | leak_ua | 0.002 uA |
| startup_highside | on_max_v, gate_min_v | 1 mV |
| startup_highside | hv_vgs_analog_max_v, fwd_analog_max_v and the other monitor figures | 20 mV |

## How we measured

Every run is `signoff sim` (signoff 1.6c, ngspice 45) on the netlists that the configuration lists: the core extracted, the logic's kit cells extracted from the kit's layout (idle), the logic event-driven in Icarus (exits), and stim_highside, stim_comp, stim_dummy and the leaf blocks of fire and startup_* as schematics. The machine's 8 cores were shared with three other workers (load 6 to 9), at most two of our runs at once. Before: commit 705fb35, at tt in this worktree before any change, at ff_hot in a clean export of the same commit sharing its build/ folder. After: the working tree that became the commit adding the cost table below. Sampled benches ran with `--samples 2`, because signoff takes no single sample.

CPU time is GNU time's user time. `signoff sim` around one bench also counts signoff's own work, about 35 to 45 s for a bench that holds the extracted core (core: 35.3 s in all, of which 1.2 s ngspice) and about 3 s for the block benches, which we did not trace further and do not count as the bench's. "A run" is therefore the ngspice process of the deck that signoff wrote, run again in a copy of its folder with signoff's start-up file, plus the bench's post script, the median of three runs for the block benches. Under this load the same run varied by up to 70% (fire 2.0 to 3.6 s, dnl 9.7 to 16.4 s), so we count a saving only where every run after took less than every run before.

## Cost

Runs in the check: every corner, case and sample of the bench's rows, and each [[fault]] reruns its row at every corner. exits counts ways 1 to 10. All figures at tt.

| Bench | Runs in the check | CPU a run before (s) | CPU a run after (s) | CPU in all before (s) | CPU in all after (s) |
|---|---|---|---|---|---|
| idle | 4 (idle_register_moves at every corner) | 365 | 92 | 1,460 | 368 |
| exits | 80 (10 ways, POL 0 and 1, 4 corners) | 17 | 17 (unchanged) | 1,360 | 1,360 |
| fire | 240 (fire_mismatch, 30 samples at 4 corners, and the fault comp_reference_length) | 2.3 | 1.0 | 552 | 240 |
| dnl | 30 (30 samples at tt) | 10.2 | 5.5 | 306 | 165 |
| startup_dac | 4 | 7.3 | 2.7 | 29 | 11 |
| startup_highside | 8 (orders 0 and 5, 4 corners) | 3.4 | 1.7 | 27 | 14 |
| core (signoff/core.toml) | 4 | 1.2 | 1.2 (unchanged) | 5 | 5 |
| Sum | | | | 3,739 | 2,163 |

Where the per-run figures come from:

| Bench | Before | After |
|---|---|---|
| idle | ngspice 363.9 s (3,087 accepted points, 8,226 iterations), register_edges 1.1 s | ngspice 90.8 s (168 points, 2,316 iterations) on a copy of the deck before with the new `.tran` line, register_edges 0.9 s |
| exits | way 1 POL 0: ngspice 18.7 and 19.1 s, monitor 1.2 s; way 2 POL 1: 12.6 and 14.7 s, monitor 1.0 s; mean of the two cases | the same deck |
| fire | sample 1: 3.31, 2.03, 2.31 s | 1.01, 0.99, 1.05 s |
| dnl | sample 1: 9.67, 11.25, 10.19 s | 6.99, 5.47, 5.26 s |
| startup_dac | 7.05, 7.26, 9.79 s | 2.69, 2.97, 2.63 s |
| startup_highside | order 5: 2.43, 2.37, 2.40 s, monitor 1.0 s | 0.97, 0.90, 0.77 s, monitor 0.8 s |
| core | 1.23 s | the same deck |

The `signoff sim` commands themselves, user time in s:

| Command | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| idle | 526.3 | 198.2 | 451.1 | 139.7 |
| exits | 61.6 for way 1 POL 0, 57.4 for way 2 POL 1 | | 95.7 for ways 1 and 2 at POL 0 and 1 together | |
| fire, 2 samples | 7.95 | 5.17 | 8.32 | 5.61 |
| dnl, 2 samples | 68.4 | 47.3 | 74.8 | 47.5 |
| startup_dac | 11.3 | 5.19 | 11.98 | 4.39 |
| startup_highside, orders 0 and 5 | 10.07 | 5.87 | 10.11 | 6.08 |
| core | 35.3 | | | |

## Changes

### idle: steps of up to 10 us

`.tran 100n 300u` took the largest step at 100 ns, so the 250 us at rest after the reset cost 2,500 steps of the whole logic in kit cells. The channel is static then (clock stopped, supplies and reset settled), and the sources' corners are breakpoints, so the deck now allows steps of up to 10 us. What remains is mostly the supplies' 10 us ramp: 111 of the 168 points lie in its first 10 us, and the run takes about 10 iterations a point (2,178 over 210 points tried).

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| i_na (nA) | 7.0773 | 7.0761 | 323.57 | 323.59 |
| register_moves | 0 | 0 | 0 | 0 |
| register_misses | 0 | 0 | 0 | 0 |
| moves explained by power-up | 5 | 1 | 2 | 1 |

i_na moves by 0.02% at most. The registers still move only while their supply is below 90%, but fewer of them pass through a level on the way, because the ramp is taken in longer steps; the rows count only unexplained moves.

After the change we also ran the other two corners, with no run before to compare: ss_cold i_na 2.6834 nA, ss_hot 8.6914 nA, register_moves and register_misses 0 at both, in 263.5 s and 185.7 s of `signoff sim`. The ramp costs more at ss_cold, so the table's 4 times the tt run underestimates idle's whole cost. signoff's own part of the idle command was about 160 s before and 107 s after (the command's time less the run's), which we did not trace.

### fire: 100 ns steps and KLU

The transient stepped at 20 ns throughout, about 700 points, while E1 falls at 34 mV/us and only the comparator's edge is fast. At 100 ns (about 150 points) `meas ... when` still interpolates the crossing, and the truncation error refines the edge. KLU (`.option klu`) changed no figure; the deck has no .noise.

| Run | fire_v (V) before / after | dx_fire_v (V) before / after | e1_start_v (V) before / after |
|---|---|---|---|
| tt sample 1 | 0.156268 / 0.156276 | 0.130361 / 0.130368 | 0.463548 / 0.463597 |
| tt sample 2 | 0.157416 / 0.158000 | 0.131017 / 0.131584 | 0.446150 / 0.446170 |
| ff_hot sample 1 | 0.140547 / 0.140577 | 0.115303 / 0.115332 | 0.458080 / 0.458128 |
| ff_hot sample 2 | 0.140817 / 0.141372 | 0.115157 / 0.115693 | 0.442201 / 0.442190 |

The largest move is 0.58 mV, the comparator's edge found between coarser points. Trials on a copy of tt sample 1's deck: 50 ns steps gave fire_v 0.156040 V and 200 ns 0.156670 V, so the point wanders by about 0.6 mV with the step whichever step we take. The fault comp_reference_length is still caught on the new deck: fire at tt with the patch applied, 2 samples, fire_v 0.283 and 0.287 V, missed.

### dnl: the code set by alter

The deck set each code with `alterparam` and `reset`, and each reset expands the netlist again, which took about half of each run. The code's bits are now 0 V or 1 V sources, scaled to LVDD by a voltage-controlled source each and set with `alter` in the loop, so each code costs one operating point.

| Run | dnl_lsb | inl_lsb | lsb_ua | full_scale_ma |
|---|---|---|---|---|
| tt sample 1, before / after | 0.0165344 / 0.0165344 | 0.0138025 / 0.0138025 | 73.2104 / 73.2104 | 1.098164 / 1.098164 |
| tt sample 2, before / after | 0.0224310 / 0.0224310 | 0.0133284 / 0.0133284 | 74.2352 / 74.2352 | 1.113536 / 1.113536 |
| ff_hot sample 1, before / after | 0.0148444 / 0.0148444 | 0.0123327 / 0.0123327 | 73.6687 / 73.6687 | 1.105176 / 1.105176 |
| ff_hot sample 2, before / after | 0.0200821 / 0.0200821 | 0.0118968 / 0.0118968 | 74.6001 / 74.6001 | 1.119144 / 1.119144 |

Every figure is unchanged to 1e-9 LSB and 1e-9 uA.

### startup_dac: 20 ns steps

`tran 5n 16u` stepped at 5 ns for 16 us. At 20 ns the settle times move by 4 ns at most. 50 ns moved settle_ramp_us by 0.16 us on a copy of the tt deck, beyond the tolerance, so we kept 20 ns.

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| settle_en_us | 0.73684 | 0.73688 | 0.72744 | 0.72441 |
| cascode_en_us | 0.58178 | 0.58290 | 0.75440 | 0.75521 |
| settle_ramp_us | 8.2913 | 8.2926 | 7.0942 | 7.0950 |
| cascode_ramp_us | 8.6577 | 8.6571 | 8.4184 | 8.4184 |
| i_en_ua, i_ramp_ua | 1124.3, 1124.3 | 1124.3, 1124.3 | 1129.3, 1129.3 | 1129.3, 1129.3 |
| cascode_en_v, cascode_ramp_v | 0.713, 0.713 | 0.713, 0.713 | 0.67897, 0.67897 | 0.67897, 0.67897 |
| ramp_match_pct | 0 | 0 | 0 | 0 |

### startup_highside: 50 ns steps

The 40 us run was held to 10 ns steps. The supplies ramp over 10 us and the block is static once they are up, so the largest step is now 50 ns.

| Figure | tt order 0 before / after | tt order 5 before / after | ff_hot order 0 before / after | ff_hot order 5 before / after |
|---|---|---|---|---|
| leak_ua | 0.047491 / 0.047477 | 0.068428 / 0.067828 | 0.047894 / 0.048060 | 0.068727 / 0.068301 |
| on_max_v (V) | 6.2e-07 / 9.4e-07 | 6.2e-07 / 6.3e-07 | 5.25e-05 / 5.35e-05 | 5.25e-05 / 5.25e-05 |
| gate_min_v (V) | -5.96e-05 / -5.90e-05 | -4.79e-05 / -6.04e-05 | -6.17e-05 / -6.06e-05 | -5.32e-05 / -5.54e-05 |
| hv_vgs_analog_max_v (V) | 5 / 5.0001 | 5 / 5 | 5 / 5 | 5 / 5 |
| fwd_analog_max_v (V) | 0.0334 / 0.0334 | 0.0543 / 0.0552 | 0.0242 / 0.0132 | 0.0394 / 0.0365 |
| lv_analog_max_v (V) | 1.8 / 1.8002 | 1.8 / 1.8 | 1.98 / 1.9833 | 1.98 / 1.9831 |
| hv_vds_analog_max_v (V) | 9.5 / 9.5001 | 9.5 / 9.5 | 9.9997 / 9.9998 | 9.9997 / 9.9998 |

fwd_analog_max_v at ff_hot order 0 falls by 11 mV, within the 20 mV we allowed: the largest forward bias on the block's junctions during the ramp is a short peak that longer steps sample less closely. lv_analog_max_v at ff_hot rises by 3 mV above LVDD, a step's overshoot as the ramp ends; no row of this bench judges it.

## Measured and not adopted

| Bench | Trial (on a copy of the deck signoff wrote, tt) | Result |
|---|---|---|
| exits | `.option klu` | way 1 POL 0: 21.1 s against 18.7 s; way 2 POL 1: 12.0 s against 12.6 s; figures the same. The event-driven logic leaves a small matrix, and 70% of the time is device evaluation |
| exits | largest step 200 ns in place of 50 ns | 21.4 s and 13.3 s; e_high_v way 1 +3.0 mV. The steps follow the clock edges and the logic's events, not the largest step |
| exits | `bypass=1` | 17.3 s and 9.9 s, but e_high_v of way 1 moved by 17 mV (0.6775 to 0.6602 V), beyond the 10 mV we allowed |
| exits | `maxord=2` | the same figures, 21.8 s and 12.9 s |
| exits | `method=trap` in place of Gear | 11.9 s and 7.3 s, but e_high_v of way 1 fell by 128 mV (0.6775 to 0.5489 V) and hv_vgs_analog_max_v by 126 mV |
| exits | `.tran` step 50 ns in place of 10 ns | the same time points and figures, bit for bit; the 15.5 s and 9.8 s it took show this load's spread |
| idle | `.option klu` with 10 us steps | 74.5 s against 90.8 s, i_na 7.0814 nA (+0.06%), no unexplained move. Not adopted: KLU at the default reltol upset kit-cell registers in pulse_rc (failure note "Registers upset in pulse_rc with KLU at the default reltol"), idle_register_moves is judged at every corner, and the saving is 16 s a run |
| idle | 2 us steps | 133.3 s, i_na 7.0758 nA |
| dnl | `.option klu` | 6.6 to 7.0 s against 5.3 to 7.0 s, figures the same |

exits is unchanged, and with 80 runs it is now the largest of these benches. Its runs at 705fb35 miss exit_high, exit_hv_vgs and exit_junction in way 1 at tt and ff_hot, because the logic hands over at the start of phase 2 without the comparator (failure note "The exit at the end of phase 2 hands over without the comparator"); the cost above is that of those runs. Its cases and the logic's program stay as they are.

## Not run

- `signoff run` on either configuration, `make test`, and the whole check's CPU time.
- idle before the change at ss_cold and ss_hot; exits at ss_cold and ss_hot, and at tt and ff_hot beyond ways 1 and 2; fire and dnl beyond 2 samples; startup_dac and startup_highside at ss_cold and ss_hot; the fault comp_reference_length beyond tt.
- The CPU time of each bench at corners other than tt, and of pulse_rc, pulse_r, reset, model, testmode, flow and logic.
- Whether `signoff run` repeats its own work (the 35 to 45 s above) for each bench or once for each configuration.
