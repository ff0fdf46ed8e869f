# Exits into rest

Every entry into REST must keep E0 and E1 between -0.3 V and HVDD + 0.25 V and every device within its rating (1.98 V on 1.8 V devices, 5.5 V gate-source and 10.5 V drain-source on 5 V devices, no junction forward-biased beyond 0.3 V for 1 ns), with the electrode charged as a full-scale phase 1 leaves it. The bench exits (benches/exits.sp) takes the channel into REST one way at a time and judges these limits as the rows exit_low, exit_high, exit_lv, exit_hv_vgs, exit_hv_vds and exit_junction at every corner. The ratings are judged on the channel's own devices. The kit cells of the logic are printed beside them and not judged here.

## Bench

The deck is the whole channel as in pulse_rc: the same supplies, the IREF mirror, every pin through 1 kOhm with 2 ns edges, CLK at 1 MHz, code 15, and the 1 kOhm + 33 nF electrode. In place of a whole pulse, the electrode capacitor starts charged with the return side higher (`.ic` on its inner node), and STATE walks the legal sequence quickly up to the phase of the case.

| Event | Time |
|---|---|
| RST_N released | 0.3 us |
| STATE to PHASE1 | 1.05 us |
| STATE to INTERPHASE | 3.05 us |
| STATE to PHASE2 | 4.05 us |
| Exit in phase 1, interphase, phase 2 before and after the handover | 3.05, 4.05, 6.05, 7.05 us |
| End of the run | exit + 2 us |

STATE moves 50 ns after a rising CLK edge and the logic samples it at the next falling edge, 0.45 us later. In the reset cases STATE holds and RST_N falls 0.25 us after the exit time, with CLK still running, and stays low. The capacitor starts at 3.55 V (phase 1 cases) or 3.58 V (interphase and phase 2 before the handover), so that it holds 3.41 V, the charge of a full-scale phase 1, at the exit after the ground switches have drained it for 1.5 us in the first rest. After the handover the cases start it at 1.32 V, so that the comparator fires within about 0.2 us of the DAC turning on in phase 2 (5.12 us at tt). The bench prints the capacitor voltage at the exit (charge_v) and whether SWH_A reported on before it (handover).

The run is saved from 2.6 us on. Opening both ground switches into phase 1 with a charged electrode kicks E_A to the junction clamp, which no real pulse does (see "A false junction stress at the start of phase 1 in the exits bench").

## Cases

The deck parameters pol and way select the case, and every row sweeps `at = {pol = [0, 1], way = [1, ..., 9]}`.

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

## Figures

| Figure | Meaning | Row |
|---|---|---|
| e_low_v | Lowest voltage of E0 or E1 over the saved run | exit_low, at least -0.3 V |
| e_high_v | Highest voltage of E0 or E1 less HVDD | exit_high, at most 0.25 V |
| lv_analog_max_v | Largest voltage held 1 ns across any 1.8 V device of the channel's own blocks | exit_lv, at most 1.98 V |
| hv_vgs_analog_max_v | The same for gate-source of 5 V devices | exit_hv_vgs, at most 5.5 V |
| hv_vds_analog_max_v | The same for drain-source of 5 V devices | exit_hv_vds, at most 10.5 V |
| fwd_analog_max_v | Largest forward bias held 1 ns on any junction of the channel's own blocks | exit_junction, at most 0.3 V |
| lv_max_v, hv_vgs_max_v, hv_vds_max_v, fwd_max_v | The same over all devices, kit cells of the logic included | printed |
| charge_v, handover | Capacitor voltage at the exit, and 1 if SWH_A reported on before it | printed |

e_high_v is negative wherever no terminal comes near HVDD, so the bench lists it as printed as it is.

## Integration

The bench uses Gear at the default truncation tolerance with a largest step of 50 ns (`.tran 10n TSTOP 2.6u 50n`). We checked it once at tt against the same case with a largest step of 1 ns over the whole run.

The case is RST_N low in PHASE2 after the handover with POL 0 (way 5). The 50 ns figures are from the first run of the whole set, the others from the logic as rebuilt after it.

| Figure | 50 ns | 5 ns | 50 ns, Gear order 1 | 1 ns |
|---|---|---|---|---|
| handover | 0 | 0 | 1 | 1 |
| e_low_v | -0.0190 | -0.0189 | -0.0184 | -0.0180 |
| e_high_v | -0.0874 | -0.0899 | 0.0859 | 0.0940 |
| lv_analog_max_v | 1.9597 | 1.9682 | 1.9578 | 2.0107 |
| hv_vgs_analog_max_v | 5.0249 | 5.0957 | 5.0983 | 5.0955 |
| hv_vds_analog_max_v | 9.5096 | 9.5070 | 9.5859 | 9.5940 |
| fwd_analog_max_v | 0.1674 | 0.1683 | 0.1755 | 0.2110 |

The settings do not pass this check. At 50 ns and at 5 ns the register that holds the sampled STATE0 follows its input while CLK is high, at the STATE edge into the interphase, so the logic reads an illegal move and aborts to rest at 3.5 us (see "The STATE register flips on the edge into the interphase in the exits bench"). With 1 ns steps the walk is right, the comparator fires at 5.12 us and E1 reaches HVDD + 0.094 V in the handover. Gear of order 1 at 50 ns keeps the walk but lies 53 mV from the 1 ns run on lv_analog_max_v and 35 mV on fwd_analog_max_v. The 1 ns run took about 6 minutes of ngspice, against about 48 s for a 50 ns case.

## Results at tt

The figures come from the schematic (`signoff sim signoff/stim.toml exits --corner tt --schematic -j 2`, Gear, 50 ns), on the logic before its latest rebuild. Because of the register flip above, every case left phase 1 for rest at the falling CLK edge at 3.5 us, so these rows judge exits from phase 1 only. The cases of the same phase at the exit then differ only in when the bench would have acted, which is why several rows repeat.

| POL | way | e_low_v | e_high_v | lv_analog_max_v | hv_vgs_analog_max_v | hv_vds_analog_max_v | fwd_analog_max_v | lv_max_v | fwd_max_v | charge_v | handover |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | -0.019 | -0.087 | 1.960 | 5.025 | 9.510 | 0.167 | 2.220 | 0.439 | 1.178 | 0 |
| 0 | 2 | -0.050 | -0.079 | 1.978 | 5.027 | 9.509 | 0.179 | 2.207 | 0.407 | 3.419 | 0 |
| 0 | 3 | -0.051 | -0.062 | 1.951 | 5.031 | 9.508 | 0.168 | 2.213 | 0.431 | 3.409 | 0 |
| 0 | 4 | -0.051 | -0.062 | 1.951 | 5.031 | 9.508 | 0.168 | 2.213 | 0.431 | 3.214 | 0 |
| 0 | 5 | -0.019 | -0.087 | 1.960 | 5.025 | 9.510 | 0.167 | 2.220 | 0.439 | 1.178 | 0 |
| 0 | 6 | -0.050 | -0.064 | 1.949 | 5.031 | 9.508 | 0.168 | 2.221 | 0.439 | 3.419 | 0 |
| 0 | 7 | -0.051 | -0.062 | 1.951 | 5.031 | 9.508 | 0.168 | 2.213 | 0.431 | 3.409 | 0 |
| 0 | 8 | -0.051 | -0.062 | 1.951 | 5.031 | 9.508 | 0.168 | 2.213 | 0.431 | 3.214 | 0 |
| 0 | 9 | -0.019 | -0.087 | 1.960 | 5.025 | 9.510 | 0.167 | 2.220 | 0.439 | 1.178 | 0 |
| 1 | 1 | -0.019 | -0.108 | 2.012 | 5.023 | 9.510 | 0.212 | 2.216 | 0.421 | 1.175 | 0 |
| 1 | 2 | -0.050 | -0.127 | 1.946 | 5.031 | 9.509 | 0.166 | 2.197 | 0.397 | 3.422 | 0 |
| 1 | 3 | -0.051 | -0.082 | 1.982 | 5.028 | 9.509 | 0.183 | 2.213 | 0.415 | 3.412 | 0 |
| 1 | 4 | -0.051 | -0.082 | 1.982 | 5.028 | 9.509 | 0.183 | 2.213 | 0.415 | 3.217 | 0 |
| 1 | 5 | -0.019 | -0.108 | 2.012 | 5.023 | 9.510 | 0.212 | 2.213 | 0.415 | 1.175 | 0 |
| 1 | 6 | -0.050 | -0.082 | 1.975 | 5.028 | 9.509 | 0.175 | 2.219 | 0.420 | 3.422 | 0 |
| 1 | 7 | -0.051 | -0.082 | 1.982 | 5.028 | 9.509 | 0.183 | 2.213 | 0.415 | 3.412 | 0 |
| 1 | 8 | -0.051 | -0.082 | 1.982 | 5.028 | 9.509 | 0.183 | 2.213 | 0.415 | 3.217 | 0 |
| 1 | 9 | -0.019 | -0.108 | 2.012 | 5.023 | 9.510 | 0.212 | 2.213 | 0.415 | 1.175 | 0 |

exit_lv is missed by POL 1 in ways 1, 3, 4, 5, 7, 8 and 9 (at most 2.0117 V). The monitor names xchan.xhigh.xswh0.xlp2 (drain-source), a PMOS of SWH_R's ON latch, whose node LATCHP is kicked to 2.07 V, above LVDD, as SWH_R opens at 3.503 us. The 1 ns run shows the same on SWH1 with POL 0 (2.0107 V). Every other row is met at tt. Up to 0.45 V of forward bias is held inside the kit cells of the logic (fwd_max_v), which these rows do not judge.

## Results at ff_hot

Way 5 (RST_N in PHASE2 after the handover), the longest cases, at ff_hot with the same settings. The walk was right and the handover came before the exit.

| POL | e_low_v | e_high_v | lv_analog_max_v | hv_vgs_analog_max_v | hv_vds_analog_max_v | fwd_analog_max_v | handover |
|---|---|---|---|---|---|---|---|
| 0 | -0.019 | 0.124 | 2.159 | 5.156 | 10.124 | 0.179 | 1 |
| 1 | -0.019 | 0.123 | 2.131 | 5.146 | 10.122 | 0.162 | 1 |

exit_lv is missed at ff_hot on the comparator's xchan.xcomp.xnand_n1 (drain-source). Both runs took 2 min 54 s together, one after the other.
