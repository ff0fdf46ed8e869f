# Block benches at crossed corners

The locked corners pair slow transistors with cold or hot and low supply, and fast transistors with hot and high supply. We also ran each block's shortest bench where the specification's ranges cross the other way, and where the poly and MIM spread runs against the transistors. These runs are outside CI. `make crossed` repeats them from benches/crossed.toml with `signoff sim -j 2`. Every figure here is from the schematic (the leaf schematics of stim_core, not its layout).

## Corners

| Corner | Transistors | Temperature (C) | LVDD (V) | HVDD (V) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_high | ss | 0 | 1.98 | 10.0 | high |
| ff_hot_low | ff | 70 | 1.62 | 9.0 | low |
| ss_hot_rc_low | ss | 70 | 1.62 | 9.0 | low |
| ff_hot_rc_high | ff | 70 | 1.98 | 10.0 | high |
| sf | sf | 27 | 1.8 | 9.5 | typical |
| fs | fs | 27 | 1.8 | 9.5 | typical |

The benches are the block benches of each block's note: cascode_block, dac_block, comp_block, highside_block and lowside_block. Targets are the block budgets of the architecture and of each block's note.

## Results

No block stops working at any crossing. The margins that the crossings eat are these:

- The comparator threshold follows the poly, so the passive crossings move it most: vt_fall_v is 0.1114 V at ss_hot_rc_low and 0.1501 V at ff_hot_rc_high, against 0.1125 to 0.1479 V at the locked corners. The firing-point mismatch run (row fire_mismatch) covers the offset on top.
- The high-side switch is at its highest resistance with slow transistors and low poly, 203.1 Ohm at ss_hot_rc_low against the 220 Ohm budget. The same bench gives 201.7 Ohm at ss_hot with the present netlist, so the poly adds little (the block note's 186.2 Ohm is older).
- Fast transistors at 70 C leak as at ff_hot whatever the supply: the high-side block draws 87 nA with both switches off at ff_hot_low and 170 nA at ff_hot_rc_high, which the stretch row idle_fast (1 uA) covers.
- At ss_cold_high, node X of the DAC units sits at 0.154 V and the knee reaches 1.73%, still under 2%.
- DX with DT at 9.5 V reaches 1.132 V at ff_hot_rc_high, as at ff_hot. Every device that sees DX is a 1.8 V device rated to 1.98 V.

### stim_cascode (cascode_block)

| Figure | Target | ss_cold_high | ff_hot_low | ss_hot_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|
| DX with DT at 9.5 V (V) | 1.98 (rating of the comparator input) | 0.953 | 0.827 | 0.722 | 1.132 | 0.973 | 0.791 |
| DX with DT at 0.3 V (V) |  | 0.2898 | 0.2837 | 0.2785 | 0.2895 | 0.2892 | 0.2850 |

### stim_dac (dac_block)

| Figure | Target | ss_cold_high | ff_hot_low | ss_hot_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|
| i_fs_ua, DX near 0.5 V | 1125 | 1125.9 | 1119.8 | 1120.6 | 1126.3 | 1120.1 | 1124.9 |
| fs_err_pct | 2 | 0.09 | -0.14 | 0.06 | -0.12 | -0.26 | 0.16 |
| knee_pct, 0.15 V against 0.6 V | 2 | 1.73 | 1.60 | 1.65 | 1.70 | 1.23 | 1.34 |
| rout_pct, 0.9 V against 0.2 V | 1 | 0.66 | 0.84 | 0.77 | 0.81 | 0.77 | 0.71 |
| x_v, node X (V) |  | 0.154 | 0.123 | 0.130 | 0.131 | 0.115 | 0.126 |
| ibc_ua | 5 +- 20% | 4.97 | 4.99 | 4.94 | 5.03 | 5.01 | 4.95 |
| ibc_v (V) | 0.33 at least | 0.69 | 0.45 | 0.42 | 0.81 | 0.51 | 0.61 |
| vref_v, IREF pin (V) |  | 0.64 | 0.57 | 0.63 | 0.55 | 0.57 | 0.64 |
| bias_ua | 10 | 9.72 | 7.22 | 7.13 | 7.97 | 7.43 | 7.75 |
| dnl_lsb (no mismatch) | 0.5 | 0.0001 | 0.0003 | 0.0004 | 0.0001 | 0.0001 | 0.0002 |
| inl_lsb (no mismatch) | 0.5 | 0.0003 | 0.0010 | 0.0013 | 0.0004 | 0.0005 | 0.0008 |
| DX current with EN low, DX forced to 0.9 V (nA) | clamp, see below | 450692.99 | 303155.95 | 235345.53 | 471191.28 | 439737.17 | 315946.35 |
| lvdd_off_na |  | 0.045 | 0.156 | 0.096 | 0.186 | 0.053 | 0.040 |

The DX figure with EN low now reads the DX clamp (XCLDX, which holds DX at ground while the DAC is disabled) against the bench's 0.9 V source, not leakage. The bench predates the clamp and the figure gates nothing.

### stim_comp (comp_block)

| Figure | Target | ss_cold_high | ff_hot_low | ss_hot_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|
| vt_fall_v (V) | 0.10 to 0.16 | 0.1461 | 0.1128 | 0.1114 | 0.1501 | 0.1269 | 0.1307 |
| vt_rise_v (V) |  | 0.1515 | 0.1172 | 0.1155 | 0.1559 | 0.1317 | 0.1357 |
| hyst_mv |  | 5.4 | 4.4 | 4.1 | 5.8 | 4.8 | 5.0 |
| i_on_ua | 20 | 16.04 | 14.96 | 14.95 | 16.21 | 14.97 | 14.98 |
| i_off_na | 2 | 0.015 | 0.080 | 0.028 | 0.092 | 0.030 | 0.023 |
| cin_ff | about 200 | 48 | 67 | 70 | 45 | 57 | 51 |

### stim_highside (highside_block)

| Figure | Target | ss_cold_high | ff_hot_low | ss_hot_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|
| ron0_ohm at 1.125 mA | 220 | 169.5 | 171.9 | 203.1 | 192.6 | 186.2 | 152.5 |
| i_off_na, both off | 30 at tt | 1.54 | 87.42 | 4.87 | 170.40 | 5.68 | 10.27 |
| i_on_na, SWH0 on |  | 1.93 | 97.98 | 5.44 | 187.49 | 6.01 | 12.59 |
| on0_on (V) | LVDD | 1.980 | 1.620 | 1.620 | 1.980 | 1.800 | 1.800 |

### stim_lowside (lowside_block)

| Figure | Target | ss_cold_high | ff_hot_low | ss_hot_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|
| SWG0 resistance (Ohm) | 25 | 13.6 | 17.4 | 18.7 | 15.7 | 14.6 | 15.4 |
| SWD1 resistance, DT 0.5 V (Ohm) | 22 at ss_hot (budget) | 14.8 | 19.7 | 21.5 | 17.1 | 16.1 | 17.2 |
| gate rise to 3 V (ns) |  | 2.75 | 2.05 | 2.87 | 1.45 | 1.94 | 2.90 |
| gate fall to 0.5 V (ns) |  | 0.77 | 0.80 | 1.02 | 0.72 | 0.79 | 0.77 |
| GON0 rise (ns) |  | 3.02 | 2.33 | 3.27 | 1.73 | 2.28 | 3.20 |
| LVDD current, static (nA) |  | 0.03 | 21.57 | 0.61 | 41.62 | 0.07 | 2.94 |

The SWD target is its share of the 45 Ohm that SWD and the cascode may take together.
