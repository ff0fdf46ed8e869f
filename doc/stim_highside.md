# stim_highside: high-side switches

The block holds the two high-side switches SWH0 and SWH1, which connect E0 and E1 to HVDD. Each switch has its own level shifter from LVDD logic and a gate sense that reports in LVDD logic whether the switch really conducts. The two halves are identical instances of stim_highside_switch.

## Circuit

The switch is two pfet_g5v0d10v5 in series, both 60 um wide. XSW has its source at HVDD and its gate G driven between HVDD and VHL. XSWC sits between XSW and the electrode with its gate held at VHL. While the switch is on, both devices see 5 V of gate drive. While it is off, the middle node settles near VHL + 1 V, so no device holds more than about 5 V from gate to drain. A single off device with 9.5 V from gate to drain leaks about 1.5 nA/um of GIDL in the kit model, 90 nA for one 60 um switch at tt, against an idle budget of 30 nA for the block.

G is driven by an inverter between HVDD and VHL (XDRP, XDRN) from node B of a cross-coupled latch between the same rails. The latch is flipped from ground by two 5 V NMOS pull-downs, XSETN gated by H and XRSTN by its inverse HB. PMOS cascodes with their gates at VHL sit between the pull-downs and the latch, so that a pull-down cannot drag A or B below VHL. Both states are static and draw only leakage. A 75 fF PMOS capacitor from A to HVDD makes the latch come up off (A high, B low, G at HVDD) whatever the order of the supply ramps.

The gate sense is a current comparator. XSNS, a pfet_g5v0d10v5 with its gate on G, conducts once the switch is on. Its current passes a PMOS cascode at VHL and a 5 V NMOS clamp gated by EN, and is mirrored 1:3 against the PMOS reference XREF. ACTIVE goes high when three times the sense current beats the reference. In a DC sweep of this path the gate threshold lies at HVDD - 2.95 V (ss_cold), HVDD - 3.2 V (ss_hot), HVDD - 3.56 V (tt) and HVDD - 4.42 V (ff_hot). An LVDD gate forms ON = ACTIVE or (ON and HOLD), where HOLD follows H up at once and follows it down 8 ns (ff_hot) to 12 ns (ss_cold) late. EN = not(ON and H) cuts the sense path once ON is latched with H high, so the on state draws no static current either. When H falls, EN re-enables the sense at once, and HOLD keeps ON high until the sense has caught up with the gate. ON then falls once the gate is back above the threshold and HOLD is low.

## Ports

`.subckt stim_highside E0 E1 H0 H1 ON0 ON1 HVDD VHL LVDD GND`

| Port | Dir | Expects or delivers |
|---|---|---|
| E0, E1 | io | -0.3 V to HVDD + 0.25 V. 186 Ohm to HVDD at most when on (ss_hot, 1.125 mA). About 2 nA leakage when off with the electrode at ground (tt). |
| H0, H1 | in | LVDD logic from a sky130_fd_sc_hd cell. High closes the switch. Each drives one 5 V NMOS gate (W 8 um) and three small 1.8 V gates. |
| ON0, ON1 | out | LVDD logic, rail to rail, for one sky130_fd_sc_hd input and 20 fF. High while the switch conducts, low once its gate is back at HVDD. Rises 7 to 15 ns after the gate passes HVDD - 3 V, falls 8 to 23 ns after it passes HVDD - 0.5 V. |
| HVDD | supply | 9.0 to 10.0 V. Switch sources and n-wells. |
| VHL | supply | HVDD - 5 V through the source's impedance (100 Ohm on the bench). Sinks 0.54 mA peak when a switch turns on (tt). |
| LVDD, GND | supply | 1.62 to 1.98 V. GND is the substrate. |

## Sizes

| Device | Size | Reason |
|---|---|---|
| XSW, XSWC | W 60 um, L 0.5 um, 6 fingers | 186 Ohm together at ss_hot with Vgs -5 V, against 220 Ohm |
| XSETN, XRSTN | W 8 um, L 0.5 um | gate at LVDD only (1.62 V at ss); must overpower the latch pull-ups |
| XPA, XPB | W 0.84 / 0.42 um, L 2 um | weak, so the pull-downs win; off side stronger |
| XCAPA | W 5 um, L 5 um | 75 fF from A to HVDD for power-up |
| XDRN | W 1 um, L 1 um | limits the current drawn from VHL when G falls |
| XSNS | W 0.42 um, L 8 um, one device | sets the sense current. A longer device, or a stack of short ones, drives its floating drain beyond the rails in the kit model. |
| XSNCAP | 32 fF MIM, SENSE to HVDD | holds SENSE against the sense device's channel charge and the clamp's gate kick |
| XSETCAP, XRSTCAP | 40 fF MIM to ground | SETD and RSTD float once their side of the latch sits at VHL, and the H edges would push them 0.5 V below ground |
| XCLP | W 10 um, L 0.5 um | clamp headroom at LVDD 1.62 V |
| XMD, XMM, XREF | W 2 and 6 um, L 0.5 um; W 0.42 um, L 0.6 um | 1:3 mirror against the reference, which sets the gate threshold |
| XHOLDN, XHOLDC | W 0.42 um, L 4 um; W 4 um, L 4 um | slow fall of HOLD |

## Results

All figures are from the schematic, run by `signoff sim` on the benches highside_block (operating point reached by a 30 us transient, VHL at HVDD - 5 V through 100 Ohm) and highside_tran (H0 from a sky130_fd_sc_hd__buf_2, 1 kOhm from E0 and E1 to ground, one sky130_fd_sc_hd__inv_1 and 20 fF on each ON, and six more copies of the block for the power-up ramps). Times are counted from H crossing LVDD/2. t_on ends at 90% and t_off at 10% of the final current into 1 kOhm.

| Figure | Bench | Target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| ron0_ohm, ron1_ohm | highside_block | 220 at ss_hot | 161.8 | 158.1 | 186.2 | 186.2 |
| i_off_na, both off, all supplies | highside_block | 30 at tt | 3.17 | 0.71 | 4.87 | 170.4 |
| i_on_na, SWH0 on, all supplies | highside_block | leakage | 3.69 | 0.91 | 5.44 | 187.6 |
| t_on_ns | highside_tran | 400 (aim 250) at ss_cold | 19.9 | 25.2 | 27.7 | 17.3 |
| t_off_ns | highside_tran | 400 at ss_cold | 1.40 | 1.63 | 1.69 | 1.24 |
| on_rise_ns, after G passes HVDD - 3 V | highside_tran | 0 to 100 | 7.27 | 14.98 | 12.21 | 7.98 |
| on_fall_ns, after G passes HVDD - 0.5 V | highside_tran | 0 to 100 | 7.68 | 15.57 | 22.50 | 7.17 |
| i_vhl_peak_ma | highside_tran | a few mA | 0.54 | 0.49 | 0.45 | 0.53 |
| vgs_max_v, 5 V devices, switching | highside_tran | 5.5 | 5.17 | 5.19 | 5.16 | 5.21 |
| vds_max_v, 5 V devices, switching | highside_tran | 10.5 | 9.50 | 9.02 | 9.01 | 10.00 |
| fwd_max_v, junctions, switching | highside_tran | 0.3 | 0.18 | 0.16 | 0.17 | 0.27 |
| pu_gate_min_v, G - HVDD once HVDD > 3 V | highside_tran | -0.5 | -0.0001 | -0.0001 | -0.0001 | -0.0001 |
| pu_leak_ua, into 1 kOhm | highside_tran | 1 | 0.076 | 0.067 | 0.069 | 0.128 |
| pu_on_max_v, ON after LVDD is up | highside_tran | low | 0.000001 | 0.00000001 | 0.000001 | 0.00005 |

Supply currents per state at tt (highside_block), both halves together:

| State | HVDD (nA) | LVDD (nA) | VHL (nA) |
|---|---|---|---|
| both off, electrodes at ground | 1.35 | 1.78 | 0.036 |
| SWH0 on without load current, SWH1 off | 1.61 | 2.05 | 0.034 |

The stress figures cover every 5 V device's gate-source and drain-source as drawn and every junction, and are instantaneous peaks. The largest gate-source is node B, the gate of XPA and XDRP, which undershoots VHL by up to 0.21 V for a moment while VHL dips through its 100 Ohm. The switch gate itself reaches 5.14 V (ff_hot).

## Power-up

LVDD, HVDD and VHL must ramp together, with VHL following HVDD. In that order the block comes up with both switches off and within every rating at every locked corner. The rows startup_highside, startup_highside_report, startup_highside_vgs and startup_highside_junction hold it (bench startup_highside, schematic, overstress monitor with its 1 ns rule). Each supply ramps over 10 us, H0 and H1 sit at ground through 1 kOhm, and each electrode has 1 kOhm to ground. VHL follows HVDD either in proportion (order 0) or as a rail regulated at HVDD - 5 V, which stays at ground until HVDD passes 5 V (order 5).

| Figure, orders 0 and 5 | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| leak_ua, into either load | 1 | 0.068 | 0.067 | 0.069 | 0.069 |
| on_max_v, ON0 and ON1 once LVDD is up | 0.2 | 0.0000006 | 0.00000001 | 0.000001 | 0.00005 |
| gate_min_v, G - HVDD once HVDD > 3 V | | -0.00006 | -0.00006 | -0.00006 | -0.00006 |
| hv_vgs_analog_max_v | 5.5 | 5.00 | 5.00 | 5.00 | 5.00 |
| fwd_analog_max_v | 0.3 | 0.057 | 0.184 | 0.064 | 0.040 |

The same bench runs the other orders with `signoff sim signoff/stim.toml startup_highside --at order=1,2,3,4`. They keep both switches off and every gate within 5 V, but they forward-bias a junction beyond 0.3 V for microseconds:

| Order | Forward bias held 1 ns, tt, ss_cold, ss_hot, ff_hot (V) | Junction |
|---|---|---|
| 1: LVDD, then HVDD with VHL in proportion | 0.379, 0.432, 0.335, 0.298 | drain of XSNC (SENSEC) to its n-well at HVDD |
| 3: LVDD, then HVDD with regulated VHL | 0.379, 0.432, 0.335, 0.298 | the same |
| 2: HVDD with VHL in proportion, then LVDD | 0.281, 0.401, 0.250, 0.121 | drain of XENP1 (EN) to its n-well at LVDD |
| 4: HVDD with regulated VHL, then LVDD | 0.236, 0.356, 0.203, 0.123 | the same |

With LVDD up and HVDD at ground, the LVDD ramp couples about 1 nA into SENSED and SENSEC through the clamp XCLP, whose gate EN follows LVDD. The diode XMD passes that current only at 0.3 to 0.43 V, and SENSEC carries it onto the unpowered n-well of XSNC. With HVDD up first, SENSEC follows HVDD through the sense cascode while XCLP is off, and XCLP's overlap capacitance lifts the floating EN above the unpowered LVDD well. Both currents are below a nanoamp and no device is harmed, but the rating is a voltage rule and the rule is missed.

The orders in which VHL does not follow HVDD overstress the block, and no change inside it can prevent that (highside_tran, six sequential ramps):

| Orders | Figure (tt, ss_cold, ss_hot, ff_hot) | Cause |
|---|---|---|
| HVDD before VHL (LVDD-HVDD-VHL, HVDD-LVDD-VHL, HVDD-VHL-LVDD) | gate-source 9.5, 9.0, 9.0, 10.0 V | Until VHL arrives, the latch runs between HVDD and ground, so the PMOS gated by its low node sees all of HVDD. In LVDD-HVDD-VHL the sense cascode drain also sits 0.30 to 0.43 V above HVDD. |
| VHL before HVDD (LVDD-VHL-HVDD, VHL-LVDD-HVDD, VHL-HVDD-LVDD) | forward bias 0.74, 0.80, 0.63, 0.64 V | With HVDD at 0 V, subthreshold and coupled charge from VHL lifts A, B and the middle node above the n-well. The current is in the pA range and only the junction discharges it. |

A pull-down on SENSED with a 100 fF capacitor there, and 100 fF on EN, brought orders 1 to 4 under 0.3 V at every corner, but held 2.10 V across XMM and 0.43 V on XSNS's drain junction in the switching case at tt. We took it out again. The runs are in the design failure note "stim_highside: junctions forward-biased on supply ramps".
