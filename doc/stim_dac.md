# stim_dac: 4-bit current-sink DAC

The DAC sinks CODE x 75 uA from DX, up to 1.125 mA, out of 15 cascoded units mirrored from IREF (15 uA). It also sinks the comparator's 5 uA bias out of IBC. EN powers both down. DX sits under the 5 V cascode stim_cascode and must hold its current down to 0.15 V at ss_hot, so that the comparator can hand over at 0.13 V.

## Circuit

Each unit is an nfet_01v8 mirror device (XMB) under an nfet_01v8 cascode (XMT), both 400 um wide at L 0.5 um, so that 75 uA sits near weak inversion. In weak inversion the stack behaves as one long transistor, whose current holds once the stack has about 4 kT/q across it wherever X, the node between the two, happens to sit. We hold X at 0.12 to 0.13 V, just where the mirror device saturates. Lower X puts the mirror device in triode, and higher X costs knee. The 15 units (1, 2, 4 and 8 for B0 to B3) are separate instances of stim_dac_unit, each with 200 um2 of mirror gate.

The reference (XRB, XRT) is one fifth of a unit, 80 um wide, and carries IREF through the switch XSWREF. Its cascode's drain is BIAS, which is also the mirror gate of the reference and of every unit. While EN is high, every mirror gate stays on BIAS. The bits switch the cascode gates instead: a transmission gate connects C0 to C3 to the cascode line CAS, and a pull-down grounds them. Bit edges therefore never share charge with BIAS, and an off unit is cut by its cascode.

The cascode bias comes from IREF as well. XCB copies one eighth of the reference (1.9 uA) into the pfet mirror XPD and XPM, which feeds a replica stack: the diode XFR on the diode XMC. XMC runs at about 20 times the cascodes' current density, which sets REPLICA, and with it CAS, about 4 kT/q above what the cascodes need. A copy of the stack drives CAS: the follower XF pushes and the diode XMD pulls, so the line keeps its bias while up to 15 cascode gates switch onto it. The comparator bias (XIB, XIT) is a third of the reference under the same cascode line.

With EN low, XSWREF opens IREF, XCLB grounds BIAS and with it every mirror gate, XPU turns the pfet mirror off, XMDS opens the line diode, and the replica opens because its switch XMS takes its gate from BIAS. XPG then holds GATE at LVDD, so the follower keeps CAS near LVDD - Vt without any current. The bits' pull-downs ground the cascode gates.

### Start-up

When EN and the bits rise together, the bit lines share their charge with CAS, which drops to 0.3 to 0.4 V. The follower, its gate held by XCG, pulls the lines back up to 0.7 to 0.9 V in about 20 ns. IREF then charges BIAS, about 10 pF of mirror gates, which reaches 0.5 V 0.32 us after EN at ss_cold. That charge sets the settling time. The replica takes no current until BIAS has risen, so GATE stays up, and then falls from LVDD to its bias.

Keep GATE's capacitance small. While CAS is above its bias, the reference's cascode, whose drain is BIAS at 0.52 to 0.61 V, goes into triode while the units' cascodes, with DX at 0.5 V or more, do not. The reference then carries its 15 uA at a lower BIAS and the output comes up low. With 2 pF on GATE this stretched the settling to 1.08 us at tt.

The rows startup_dac, startup_dac_cascode, startup_dac_ramp, startup_dac_ramp_cascode and startup_dac_ramp_state show the start-up at every locked corner (bench startup_dac, schematic). Each case is the DAC at code 15 under stim_cascode, with DT fed from 2.2 V through 1 kOhm, IBC loaded by stim_comp, and IREF from a pfet_01v8 mirror on the DAC's own supply. EN and the bits come from sky130_fd_sc_hd__buf_2 cells. In the first case EN rises at 1 us with LVDD up. In the second LVDD ramps from 0 to its corner value over 10 us with EN tied to it through 1 kOhm, so the block starts with every input already high. Settling is the last time the current or the cascode line CAS is 1% away from its final value. The ramp case is counted from the start of the ramp, because the block settles during the last 2 us of it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settle_en_us, current after EN | 1 | 0.737 | 0.627 | 0.710 | 0.727 |
| cascode_en_us, CAS after EN | 1 | 0.582 | 0.587 | 0.511 | 0.754 |
| settle_ramp_us, current from the ramp's start | 11 | 8.29 | 9.84 | 9.14 | 7.09 |
| cascode_ramp_us, CAS from the ramp's start | 11 | 8.66 | 9.82 | 9.30 | 8.42 |
| final current (uA), both cases | | 1124.3 | 1118.3 | 1121.4 | 1129.3 |
| final CAS (V), both cases | | 0.713 | 0.759 | 0.711 | 0.679 |
| ramp_match_pct, ramp against enable | 0.5 | 0 | 0 | 0 | 0 |

The replica has one operating point: after the ramp the current and CAS equal those after an enable to all printed digits.

### Ratings

Every node of the block is driven from LVDD or GND through 1.8 V devices, and DX is held at or below LVDD - Vt by the cascode, so no two terminals see more than LVDD (1.98 V at ff_hot) in any state or on a supply ramp. This follows from the topology. The ramp of startup_dac is not checked by the overstress monitor. In dac_tran at tt, BIAS dips to -0.02 V for a few ns when EN rises.

## Ports

`.subckt stim_dac DX IREF B0 B1 B2 B3 EN IBC LVDD GND`

| Port | Dir | Expects or delivers |
|---|---|---|
| DX | out, sink | CODE x 75 uA (B0 1, B1 2, B2 4, B3 8 units), for DX from 0.15 V to LVDD - Vt of the cascode. Holds the current within 2% down to 0.15 V at ss_hot. Below 1 nA while off (DX 0.9 V, tt). |
| IREF | in | 15 uA into the pin while EN is high. The pin sits at 0.55 to 0.69 V, within LVDD - 0.35 V at ss_cold. About 10 pF behind the switch must be charged at enable. Draws below 1 nA with EN low, when the source may pull it to LVDD. |
| B0 to B3 | in | LVDD logic from sky130_fd_sc_hd cells. Each drives one inverter and one transmission gate (about 20 fF). |
| EN | in | LVDD logic. High powers the reference, the cascode bias and IBC. Bits and EN may rise together. |
| IBC | out, sink | 5 uA (4.92 to 5.03 over corners) out of the comparator's pfet diode while EN is high. Holds it for IBC at 0.33 V and above. Below 0.1 nA with EN low. |
| LVDD, GND | supply | 1.62 to 1.98 V. LVDD carries 7.1 to 8.0 uA while enabled, whatever the code. |

## Sizes

| Device | Size | Reason |
|---|---|---|
| XMB in each unit | W 400 um (40 x 10 um), L 0.5 um | near weak inversion at 75 uA for the knee; 200 um2 for matching |
| XMT in each unit | W 400 um, L 0.5 um | weak inversion for the knee; L 0.25 um passes DX to X through DIBL (rout_pct 2.2 at tt) |
| XRB, XRT | W 80 um (8 fingers), L 0.5 um | one fifth of a unit at 15 uA |
| XIB, XIT | W 26.67 um, L 0.5 um | one third of the reference, 5 uA |
| XCB | W 10 um, L 0.5 um | 1.9 uA, one eighth of the reference |
| XPD, XPM | W 8 um, L 1 um | pfet mirror for the replica. XPM is in triode at ss_cold (GATE 1.5 V), which lowers the replica current; X still sits at 0.126 V there |
| XFR, XF | W 40 um, L 1 um | low Vgs, so GATE stays 0.1 V under LVDD at ss_cold |
| XMC, XMD | W 2.5 um, L 2.5 um | about 20 times the cascodes' current density, which puts X at 0.12 to 0.13 V |
| XMS | W 20 um, L 0.15 um, gate on BIAS | passes the replica current at ss_cold; opens the replica until BIAS is up |
| XCG | W 5 um, L 10 um, 0.4 pF | holds GATE during the bit lines' charge sharing; 2 pF settles too slowly |
| transmission gates | W 4 um, L 0.5 um | 15 cascode gates per line within tens of ns |
| switches, clamps, inverters | W 0.5 to 2 um, L 0.15 to 0.5 um | no DC current; XSWREF at L 0.5 um for leakage at LVDD |

## Results

All figures are from the schematic, run with `signoff sim` on two benches. dac_block (DC) has the block under the real stim_cascode with DT at 0.53 V, which sets DX near 0.5 V. IREF comes from a pfet_01v8 mirror fed by 15 uA, and IBC is loaded by a diode-connected pfet_01v8. A second copy of the block has DX driven directly for the knee, the output resistance and the off currents. fs_err_pct is scaled to exactly 15 uA into IREF. dac_tran drives EN and the bits through 1 kOhm with 1 ns edges: everything rises at 1 us, the bits fall at 6 us and rise again at 8 us with EN held, and everything falls at 12 us. DX goes through the cascode with DT at 1 V.

| Figure | Bench | Target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| i_fs_ua, DX at dx_fs_v | dac_block | 1125 | 1122.5 | 1117.9 | 1120.6 | 1126.3 |
| dx_fs_v (V) | dac_block | about 0.5 | 0.508 | 0.467 | 0.478 | 0.516 |
| fs_err_pct | dac_block | 1 at tt, 2 | -0.05 | 0.05 | 0.06 | -0.12 |
| knee_pct, DX 0.15 V against 0.6 V | dac_block | 2 at ss_hot | 1.26 | 1.18 | 1.65 | 1.70 |
| rout_pct, DX 0.9 V against 0.2 V | dac_block | 1 at tt | 0.75 | 0.65 | 0.77 | 0.81 |
| x_v, node X (V) | dac_block | | 0.119 | 0.126 | 0.130 | 0.131 |
| dnl_lsb, inl_lsb (no mismatch) | dac_block | 0.5 | 0.0002, 0.0006 | 0.0004, 0.0014 | 0.0004, 0.0013 | 0.0001, 0.0004 |
| ibc_ua | dac_block | 5 +- 20% | 4.98 | 4.92 | 4.94 | 5.03 |
| ibc_v, IBC node (V) | dac_block | | 0.56 | 0.33 | 0.42 | 0.81 |
| vref_v, IREF pin (V) | dac_block | 1.27 at ss_cold | 0.61 | 0.69 | 0.63 | 0.55 |
| bias_ua, LVDD at full scale | dac_block | 10 at tt | 7.52 | 7.74 | 7.13 | 7.97 |
| bias_gap_ua, LVDD with bits low | dac_block | | 7.52 | 7.74 | 7.13 | 7.86 |
| iref_off_na | dac_block | 1 | 0.002 | 0.002 | 0.003 | 0.006 |
| dx_off_na, DX 0.9 V | dac_block | 5 at tt | 0.26 | 0.03 | 3.2 | 5.9 |
| lvdd_off_na | dac_block | 5 at tt | 0.043 | 0.033 | 0.096 | 0.19 |
| ibc_off_na | dac_block | | 0.006 | 0.003 | 0.034 | 0.063 |
| settle_us, EN and bits to 1% | dac_tran | 1 at ss_cold, aim 0.5 | 0.74 | 0.63 | 0.71 | 0.73 |
| settle2_us, bits alone to 1% | dac_tran | | 0.44 | 0.26 | 0.50 | 0.46 |
| i_gap_ua, EN high, bits low | dac_tran | | 0.0005 | 0.10 | 0.08 | 0.01 |
| off_us, below 1 uA after EN falls | dac_tran | 1 | 0.12 | 0.22 | 0.24 | 0.15 |

The bits' step with EN held, as at the start of phase 2, overshoots to 2.14 mA 66 ns after the edge at tt, because the bit lines pull CAS down and with it the reference's cascode (failures/phase2-dac-overshoot.md, open). settle2_us does not show it.

Codes 0 to 15 are printed as i_code0 to i_code15. At tt they step by 74.85 uA, from 0.0005 to 1122.5 uA.

With 30 mismatch samples at tt (dac_block, `--samples 30`), dnl_lsb is 0.038 LSB at worst and inl_lsb 0.024 LSB, against 0.5. knee_pct stays within 1.21 to 1.44 and rout_pct within 0.69 to 0.83. The full scale spreads more: fs_err_pct runs from -3.5 to +2.6% with a sigma of 1.45%. That is a gain error from the reference, which has a fifth of a unit's area (40 um2 of mirror gate), so it does not show in DNL or INL. ibc_ua spans 4.71 to 5.34.

Supply current at tt, from the block's LVDD pin: 0.043 nA with EN and the bits low, and 7.52 uA with EN high at any code. The pin currents come on top: 15 uA into IREF and 5 uA into IBC while enabled, and the DX current itself.

## Not met

settle_us is 0.63 to 0.74 us against the aim of 0.5 us. The limit of 1 us is met. The time goes mostly into charging BIAS from IREF alone.
