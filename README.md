# geode-stim

One biphasic constant-current stimulator channel for an implantable neuromodulation chip, in SKY130. It drives one electrode pair, resistive or charge-storing, with up to 1.125 mA in 75 uA steps from a fixed HVDD of 9 to 10 V, and idles at a few nA. The channel is an electrode-invariant modified H-bridge: a 4-bit current DAC under a 5 V cascode, low-side ground and DAC switches, high-side switches with their own level shifters, and a continuous-time dropout comparator that hands the return from ground to HVDD during the balancing phase, so a charged double-layer capacitance never pushes a terminal above HVDD or below ground.

```
 HVDD ───────────┬──────────────────────────────┬───────────
            SWH0 │ pfet_g5v0d10v5          SWH1 │            stim_highside  (ON0, ON1: gate state)
                 │                              │
   E0 ───────────┼──────── electrode ───────────┼─────────── E1
            SWG0 ┤ to GND                  SWG1 ├            stim_lowside   (GON0, GON1: gate state)
            SWD0 ┤                         SWD1 ├
                 └────────────── DT ────────────┘
                                 │ nfet_g5v0d10v5, gate at LVDD          stim_cascode
                                 DX ─────────► stim_comp ──► CMP
                                 │ 4-bit cascoded sink ◄── IREF          stim_dac
                                GND
 CLK RST_N STATE[1:0] POL CODE[3:0] ──► stim_ctrl (sky130_fd_sc_hd) ──► switch, DAC and comparator controls
```

## Results

Every figure is from the schematic: first-cut transistors with estimated wire loads and the logic as kit cells, simulated in ngspice by `signoff run signoff/stim.toml` (signoff 1.6c) in a fresh clone through .ci/run. No layout is drawn yet, and the model does not exist yet. Limits are the specification's, and a blank cell is a corner that the row does not name. Rows marked missed stand in signoff/pending with their reasons.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| main_tt | pulse_rc q_err_pct (%) | 5 | 1.14 |  |  |  | pulse_rc |
| main | pulse_rc q_err_pct (%) | 5 | 1.14 | 1.66 | 1.45 | 0.70 | pulse_rc |
| full_scale | pulse_r fs_err_pct (%), HVDD 9.0 V | 5 | 0.25 | 0.75 | 0.55 | 0.16 | pulse_r |
| dnl | dnl_lsb (LSB), 30 mismatch samples | 0.5 | 0.045 |  |  |  | dnl |
| inl | inl_lsb (LSB), 30 mismatch samples | 0.5 | 0.026 |  |  |  | dnl |
| lv_rating | lv_max_v (V), with kit cells | 1.98 | 3.04 | 2.04 | 2.10 | 4.54 | pulse_rc + monitor (missed) |
|  | lv_analog_max_v (V), channel devices |  | 2.00 | 1.81 | 1.78 | 2.17 | pulse_rc + monitor |
| hv_vgs | hv_vgs_max_v (V) | 5.5 | 5.07 | 5.08 | 5.14 | 5.08 | pulse_rc + monitor |
| hv_vds | hv_vds_max_v (V) | 10.5 | 9.54 | 9.03 | 9.02 | 10.02 | pulse_rc + monitor |
| junction | fwd_max_v (V), with kit cells | 0.3 | 0.46 | 0.43 | 0.50 | 0.39 | pulse_rc + monitor (missed) |
|  | fwd_analog_max_v (V), channel devices |  | 0.22 | 0.21 | 0.20 | 0.37 | pulse_rc + monitor |
| net_charge | net_q_pct (%) | 1 | 0.0005 | 0.0003 | 0.00003 | 0.0002 | pulse_rc |
| fire | fire_v (V) | 0.1 to 0.25 | 0.153 | 0.167 | 0.181 | none | pulse_rc (missed at ff_hot) |
| recover | recover_us (us) | 1 | 0.078 | 0.100 | 0.094 | none | pulse_rc + recover (missed at ff_hot) |
| idle | i_na (nA) | 100 | 5.2 |  |  |  | idle |
| overhead (stretch) | overhead_ua (uA) | 120 | 33.6 |  |  |  | pulse_rc |
| idle_fast (stretch) | i_na (nA) | 1000 |  |  |  | 269 | idle |
| testmode, model, logic_bench, logic_reset, flow_drc, slack_slow, slack_fast |  |  | not built |  |  |  |  |

The datasheet (doc/datasheet.md) describes the channel, its pins, its state table and the overstress monitor. doc/design_review.rst holds the review findings and the run that covers each. doc/failures/ keeps a note for each design failure met on the way.

## Commands

    make pulse    # one full-scale pulse on 1 kOhm + 33 nF at typical, printed and plotted to build/pulse/
    make test     # the whole check: tool tests, the logic build, and signoff run on every configuration

`make test` is what CI runs (.ci/run). Other targets: `make logic` (Yosys onto sky130_fd_sc_hd and the SPICE netlist of kit cells), `make resets` (a reset with the clock stopped in each phase, with the overstress monitor), `make tools-test`.

## Tools

The project needs ngspice 45, Yosys with the kit's Liberty, Python 3 with the packages in requirements.txt, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command, which holds every bench figure to the specification's rows (signoff/stim.toml and the locked signoff/stim.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and every open item stands in signoff/pending, which CI prints.
