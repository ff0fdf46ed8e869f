# Exits into rest

Every entry into REST must keep E0 and E1 between -0.3 V and HVDD + 0.25 V and every device within its rating (1.98 V on 1.8 V devices, 5.5 V gate-source and 10.5 V drain-source on 5 V devices, no junction forward-biased beyond 0.3 V for 1 ns), both with the electrode charged as a full-scale phase 1 leaves it and with the electrode back near 0 V as a balanced pulse ends. The bench exits (benches/exits.sp) takes the channel into REST one way at a time and judges these limits as the rows exit_low, exit_high, exit_lv, exit_hv_vgs, exit_hv_vds and exit_junction at every corner. The terminal rows also judge TL, the low side of the dummy electrode inside the channel (stim_dummy.md), which has no pad but floats on E1 during a pulse. The ratings are judged on the channel's own devices. The logic runs event-driven in Icarus between kit cells that receive and drive its pins (cosim.md); those kit cells are printed beside the channel's devices and not judged here.

## Bench

The deck is the whole channel as in pulse_rc: the same supplies, the IREF mirror, every pin through 1 kOhm with 2 ns edges, CLK at 1 MHz, code 15, and the 1 kOhm + 33 nF electrode. In place of a whole pulse, the electrode capacitor starts charged with the return side higher (`.ic` on its inner node), and STATE walks the legal sequence quickly up to the phase of the case.

| Event | Time |
|---|---|
| RST_N released | 0.3 us |
| STATE to PHASE1 | 1.05 us |
| STATE to INTERPHASE | 3.05 us |
| STATE to PHASE2 | 4.05 us |
| Exit in phase 1, interphase, phase 2 before and after the handover | 3.05, 4.05, 6.05, 7.05 us |
| Exit at the end of a balanced phase 2 (way 10) | 6.05 us |
| End of the run | exit + 2 us |

STATE moves 50 ns after a rising CLK edge and the logic samples it at the next falling edge, 0.45 us later. In the reset cases STATE holds and RST_N falls 0.25 us after the exit time, with CLK still running, and stays low. The capacitor starts at 3.55 V (phase 1 cases) or 3.58 V (interphase and phase 2 before the handover), so that it holds 3.41 V, the charge of a full-scale phase 1, at the exit after the ground switches have drained it for 1.5 us in the first rest. After the handover the cases start it at 1.32 V, so that the comparator fires within about 0.2 us of the DAC turning on in phase 2 (5.12 us at tt). The bench prints the capacitor voltage at the exit (charge_v) and whether SWH_A reported on before it (handover).

Way 10 is a whole short pulse instead: the capacitor starts at 0 V, and phase 2 lasts as long as phase 1, so that the DAC conducts 1.5 us in each (2.0 to 3.5 us and 5.0 to 6.5 us) and the electrode ends phase 2 within about 20 mV of 0 V. Phase 1 leaves only about 50 mV on the capacitor, less than phase 2's IR drop, so the comparator hands over as phase 2 starts, as it does on a large capacitor. At the exit E_A is at HVDD, E_R at HVDD less the IR drop, and SWG_A closes while the DAC still sinks, as at the end of a whole pulse.

The run is saved from 2.6 us on. Opening both ground switches into phase 1 with a charged electrode kicks E_A to the junction clamp, which no real pulse does (see "A false junction stress at the start of phase 1 in the exits bench"). Way 10 starts discharged, as a real pulse does, and is saved from 1 us, so that it covers the start of phase 1 too.

## Cases

The deck parameters pol and way select the case, and every row sweeps `at = {pol = [0, 1], way = [1, ..., 10]}`.

| way | Exit | Phase at the exit | STATE after the exit |
|---|---|---|---|
| 1 | End of PHASE2 | PHASE2 after the handover | REST |
| 2 | RST_N low | PHASE1 | PHASE1 |
| 3 | RST_N low | INTERPHASE | INTERPHASE |
| 4 | RST_N low | PHASE2 before the handover | PHASE2 |
| 5 | RST_N low | PHASE2 after the handover | PHASE2 |
| 6 | Illegal STATE | PHASE1 | PHASE2 |
| 7 | Illegal STATE | INTERPHASE | PHASE1 |
| 8 | Illegal STATE | PHASE2 before the handover | INTERPHASE |
| 9 | Illegal STATE | PHASE2 after the handover | INTERPHASE |
| 10 | End of a balanced PHASE2, from a discharged electrode | PHASE2 after the handover | REST |

Each exit row thus judges 20 cases at every corner. Ways 1 to 9 cover each way into rest from an electrode charged as a full-scale phase 1 leaves it, saved from 2.6 us to 2 us after the exit, which leaves out the start of phase 1. Way 10 covers a whole balanced pulse on a discharged electrode, saved from 1 us: the start of phase 1, where T_G opens and kicks TL, a handover as phase 2 starts, and the exit with the electrode near 0 V, where SWG_A pulls E_A to ground while the DAC still sinks from E_R. The start of phase 1 and a handover late in phase 2 on 1 kOhm + 33 nF with 100 us phases stay with pulse_rc.

## Figures

| Figure | Meaning | Row |
|---|---|---|
| e_low_v | Lowest voltage of E0, E1 or TL (xchan.tl) over the saved run | exit_low, at least -0.3 V |
| e_high_v | Highest voltage of E0, E1 or TL less HVDD | exit_high, at most 0.25 V |
| lv_analog_max_v | Largest voltage held 1 ns across any 1.8 V device of the channel's own blocks | exit_lv, at most 1.98 V |
| hv_vgs_analog_max_v | The same for gate-source of 5 V devices | exit_hv_vgs, at most 5.5 V |
| hv_vds_analog_max_v | The same for drain-source of 5 V devices | exit_hv_vds, at most 10.5 V |
| fwd_analog_max_v | Largest forward bias held 1 ns on any junction of the channel's own blocks | exit_junction, at most 0.3 V |
| lv_max_v, hv_vgs_max_v, hv_vds_max_v, fwd_max_v | The same over all devices, the kit cells around the logic included | printed |
| charge_v, handover | Capacitor voltage at the exit, and 1 if SWH_A reported on before it | printed |

e_high_v is negative wherever no terminal comes near HVDD, so the bench lists it as printed as it is.

## Integration

The bench uses Gear at the default truncation tolerance, gmin at 1e-10 S and a largest step of 50 ns (`.tran 10n TSTOP 2.6u 50n`). ngspice cuts trtol to 1 in any deck with XSPICE devices, and the logic's bridges are such devices, so the deck sets `xtrtol=7` to keep the default: at 1, the RST_N case in phase 1 ran for over 4 minutes of ngspice at tt without reaching 4 us, on steps of about 0.3 ns after the exit. The register flips described below were in the extracted kit cells of the logic, which these runs no longer hold. Without the raised gmin, at steps of 5 to 50 ns, the register that holds the sampled STATE0 followed its input while CLK was high at the STATE edge into the interphase, and the logic aborted to rest (see "The STATE register flips on the edge into the interphase in the exits bench"); with 1 ns steps the walk was right. With gmin at 1e-10 S the walk is right at 50 ns.

We checked the settings once at tt against the same case with a largest step of 1 ns over the whole run: RST_N low in PHASE2 after the handover with POL 0 (way 5), both on the design with the first of the high-side latch capacitors (`signoff sim signoff/stim.toml exits --corner tt --at pol=0 --at way=5`, with `--at maxstep=1e-9` for the second), extracted core.

| Figure | 50 ns | 1 ns |
|---|---|---|
| handover | 1 | 1 |
| charge_v (V) | 1.2315 | 1.2319 |
| e_low_v (V) | -0.0179 | -0.0180 |
| e_high_v (V) | 0.1127 | 0.1028 |
| lv_analog_max_v (V) | 1.9336 | 1.9347 |
| hv_vgs_analog_max_v (V) | 5.1348 | 5.1351 |
| hv_vds_analog_max_v (V) | 9.6126 | 9.6028 |
| fwd_analog_max_v (V) | 0.1947 | 0.1949 |

The two agree within 10 mV, the 50 ns run lying on the high side for e_high_v and hv_vds. The 1 ns run took about 6 minutes of ngspice, against about a minute for a 50 ns case.

## Results

The README's table holds each row's spread over the 20 cases of ways 1 to 10 at every corner, from the fresh-clone CI run named there (extracted core, logic event-driven in zero time), with E0, E1 and TL as the terminals. exit_low and exit_high are met at every corner. exit_lv is missed at ff_hot only (up to 2.14 V on XREF of the comparator, with LVDD at 1.98 V), and exit_junction at ff_hot only, in ways 3 and 7 with POL 1 (0.367 and 0.377 V on SWD0's drain to its p-well); both stand in signoff/pending.

Way 10 (`signoff sim signoff/stim.toml exits --corner CORNER --at pol=POL --at way=10`, working tree of 2026-12-21 on branch repairs, extracted core, the other blocks from their schematics; E_R at the exit read from each run's raw file):

| Figure | tt, POL 0 | tt, POL 1 | ss_cold, POL 0 | ss_hot, POL 0 | ff_hot, POL 0 | ss_cold, POL 1 | ff_hot, POL 1 | ss_hot, POL 1 |
|---|---|---|---|---|---|---|---|---|
| handover | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| charge_v (V) | -0.0146 | -0.0166 | -0.0137 | -0.0140 | -0.0140 | -0.0147 | -0.0163 | -0.0154 |
| e_low_v (V), TL at the start of phase 1 | -0.407 | -0.407 | -0.405 | -0.372 | -0.393 | -0.405 | -0.381 | -0.372 |
| E_R at the exit (V) | -0.222 | -0.231 | -0.208 | -0.184 | -0.218 | -0.218 | -0.181 | -0.198 |
| e_high_v (V) | -0.0010 | -0.0007 | -0.0006 | -0.0015 | -0.0026 | -0.0005 | -0.0011 | -0.0010 |
| lv_analog_max_v (V) | 1.928 | 1.927 | 1.734 | 1.721 | 2.136 | 1.737 | 2.136 | 1.724 |
| hv_vgs_analog_max_v (V) | 5.151 | 5.148 | 5.248 | 5.165 | 5.187 | 5.248 | 5.183 | 5.160 |
| hv_vds_analog_max_v (V) | 9.513 | 9.512 | 9.011 | 9.009 | 10.016 | 9.011 | 10.016 | 9.009 |
| fwd_analog_max_v (V) | 0.195 | 0.202 | 0.222 | 0.163 | 0.167 | 0.221 | 0.171 | 0.168 |

With T_G's gate as it was then, exit_low was missed in every way 10 run: T_G's falling gate kicked TL to -0.37 to -0.41 V for about 0.2 ns at the start of phase 1 (see "TL below -0.3 V at the start of phase 1"). T_G's gate now falls through 100 kOhm, and way 10 meets exit_low at every corner in the CI run. The exit itself dips E_R to -0.18 to -0.23 V for about 0.2 ns. The fresh-clone `make pulse` of the same branch (pulse_rc, tt, commit 6f10deb) gave -0.224 V on E1 at its exit (220.52 us) and -0.398 V on TL at the start of its phase 1 (10.50 us), so the short pulse shows both events as a whole pulse does. At ff_hot exit_lv is missed by XREF of stim_comp (2.136 V held), the node that misses channel_lv as the bias turns on in phase 1; elsewhere the comparator's input pair holds the largest voltage.

Run with a largest step of 1 ns (`--at maxstep=1e-9`, tt, POL 0), way 10 gave e_low_v -0.410 V, E_R -0.221 V at the exit, charge_v -0.0148 V and fwd_analog_max_v 0.196 V, within 3 mV of the 50 ns run.

Ways 1 to 9 with TL among the terminals (tt, POL 0 and 1, same tree): TL set neither extreme in any case, its lowest being -0.002 V. e_low_v spans -0.051 to -0.018 V and e_high_v -0.176 to 0.111 V, and every exit row is met. In the POL 1 cases after the handover (ways 1, 5 and 9) the handover did not come: handover 0, charge_v 1.234 V, and the bench before way 10 and TL gives the same (see "No handover before the exit in the POL 1 exits after the handover at tt"). That ran the logic as kit cells at the default reltol; with the logic event-driven, way 1 with POL 1 at tt hands over (handover 1, e_high_v 0.086 V, working tree of 850364b).
