# geode-stim

One biphasic constant-current stimulator channel for an implantable neuromodulation chip, in SKY130. It drives one electrode pair, resistive or charge-storing, with up to 1.125 mA in 75 uA steps from a fixed HVDD of 9 to 10 V, and idles at a few nA. The channel is an electrode-invariant modified H-bridge: a 4-bit current DAC under a 5 V cascode, low-side ground and DAC switches, high-side switches with their own level shifters, and a continuous-time dropout comparator that hands the return from ground to HVDD during the balancing phase, so a charged double-layer capacitance never pushes a terminal above HVDD or below ground. The DAC, the cascode and the low-side switches are drawn as one common-centroid core and simulated after extraction. For production test, a sequencer runs one first phase at code 1 into an on-chip dummy electrode and scans out the count to dropout. A real-number model of the channel, with its parameters from block runs at each corner, runs around the RTL for the logic's bench and for longer electrode sweeps.

```
 HVDD ───────────┬──────────────────────────────┬───────────
            SWH0 │ pfet_g5v0d10v5          SWH1 │            stim_highside  (ON0, ON1: gate state)
                 │                              │
   E0 ───────────┼──────── electrode ───────────┼─────────── E1
        ┌── SWG0 ┤ to GND                  SWG1 ├ ──┐        stim_lowside   (GON0, GON1: gate state)
        │   SWD0 ┤                         SWD1 ├   │        SWD in isolated p-wells over deep n-wells
        │        └────────────── DT ────────────┘   │
        │                        │ nfet_g5v0d10v5, gate at LVDD        stim_cascode
        │                        DX ───────────────►│── stim_comp ──► CMP
        │                        │ 4-bit cascoded sink ◄── IREF        stim_dac
        └──────── stim_core, drawn (layout/stim_core.tcl) ───┘
   E1 ── 20 kOhm ── 20 pF ── TL ──┬── T_D to DT                       stim_dummy (production test)
                                  └── T_G to GND
 CLK RST_N STATE[1:0] POL CODE[3:0] ──► stim_logic (sky130_fd_sc_hd): ──► switch, DAC and comparator controls
 TEST TCLK SCAN_EN ──► SCAN_OUT           stim_ctrl, the pulse logic, and stim_test, the test sequencer
```

## Results

Every figure is from `signoff run` (signoff 1.6c) on signoff/stim.toml and signoff/core.toml in a fresh clone through .ci/run, on commit fbf5349. That run took 2,375 s, and its longest simulation was pulse_rc at ff_hot, with 1,464 s of ngspice. The core (stim_dac, stim_cascode, stim_lowside) is simulated from its extracted layout, capacitance only (make layout). stim_highside and stim_comp are schematics with estimated wire loads. The logic's kit cells come from the kit's own layout, extracted. The rows fire_mismatch and startup_* run on the leaf schematics.

Limits are the specification's. The rows channel_*, rest_grounded, exit_*, startup_* and fire_mismatch are the project's own. They hold the channel's own devices apart from the kit cells, cover every way into rest and the start-up of self-biased blocks, and check the firing point under mismatch. A range is the spread over the row's cases or samples at that corner, and a blank cell is a corner that the row does not name. Rows marked pending stand in signoff/pending with their reasons. The core's configuration ends in SIGNOFF PASS, with DRC and LVS clean and its layout fault caught. The channel's ends in SIGNOFF OPEN, with its circuit fault caught.

Not built yet, and pending: testmode, model, logic_bench, logic_reset, flow_drc, slack_slow and slack_fast.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| main_tt | pulse_rc q_err_pct (%) | 5 | 1.76 |  |  |  | extracted core | met |
| main | pulse_rc q_err_pct (%) | 5 | 1.76 | 1.53 | 1.37 | 0.44 | extracted core | met |
| full_scale | pulse_r fs_err_pct (%), HVDD 9.0 V | 5 | 0.25 | 0.75 | 0.55 | 0.16 | extracted core | met |
| core_full_scale | core fs_err_pct (%), core alone, HVDD 9.0 V | 5 | 0.24 | 0.75 | 0.55 | 0.16 | extracted core | met |
| dnl | dnl_lsb (LSB), 30 mismatch samples | 0.5 | 0.008 to 0.062 |  |  |  | extracted core | met |
| inl | inl_lsb (LSB), 30 mismatch samples | 0.5 | 0.008 to 0.033 |  |  |  | extracted core | met |
| lv_rating | lv_max_v (V), kit cells included | 1.98 | 2.41 | 2.14 | 2.03 | 2.29 | extracted core, extracted kit cells | missed, pending |
| channel_lv | lv_analog_max_v (V), channel devices | 1.98 | 1.93 | 1.74 | 1.72 | 2.14 | extracted core | missed, pending |
| hv_vgs | hv_vgs_max_v (V) | 5.5 | 5.11 | 5.12 | 5.12 | 5.17 | extracted core | met |
| hv_vds | hv_vds_max_v (V) | 10.5 | 9.56 | 9.03 | 9.03 | 10.03 | extracted core | met |
| junction | fwd_max_v (V), kit cells included | 0.3 | 0.48 | 0.52 | 0.44 | 0.38 | extracted core, extracted kit cells | missed, pending |
| channel_junction | fwd_analog_max_v (V), channel devices | 0.3 | 0.20 | 0.21 | 0.17 | 0.17 | extracted core | met |
| net_charge | net_q_pct (%) | 1 | 0.0045 | 0.0019 | 0.0019 | 0.0006 | extracted core | met |
| fire | fire_v (V) | 0.1 to 0.25 | 0.153 | 0.167 | 0.181 | 0.145 | extracted core | met |
| recover | recover_us (us) | 1 | 0.069 | 0.092 | 0.095 | 0.211 | extracted core | met |
| rest_grounded | rest_open_ns (ns) | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| idle | i_na (nA) | 100 | 5.1 |  |  |  | extracted core | met |
| exit_low | exits e_low_v (V), 18 cases | -0.3 at least | -0.051 to -0.018 | -0.051 to -0.018 | -0.063 to -0.022 | -0.053 to -0.019 | extracted core | met |
| exit_high | exits e_high_v (V) above HVDD, 18 cases | 0.25 | -0.179 to 0.113 | -0.173 to 0.057 | -0.204 to 0.041 | -0.210 to 0.135 | extracted core | met |
| exit_lv | exits lv_analog_max_v (V) | 1.98 | 1.83 to 1.85 | 1.64 to 1.67 | 1.64 to 1.66 | 2.01 to 2.04 | extracted core | missed, pending |
| exit_hv_vgs | exits hv_vgs_analog_max_v (V) | 5.5 | 5.07 to 5.13 | 5.23 to 5.28 | 5.10 to 5.14 | 5.08 to 5.17 | extracted core | met |
| exit_hv_vds | exits hv_vds_analog_max_v (V) | 10.5 | 9.51 to 9.61 | 9.01 to 9.06 | 9.01 to 9.04 | 10.01 to 10.14 | extracted core | met |
| exit_junction | exits fwd_analog_max_v (V) | 0.3 | 0.179 to 0.221 | 0.221 to 0.228 | 0.142 to 0.166 | 0.170 to 0.281 | extracted core | met |
| fire_mismatch | fire_v (V), 30 mismatch samples | 0.1 to 0.25 | 0.145 to 0.164 | 0.159 to 0.179 | 0.173 to 0.192 | 0.129 to 0.145 | schematic blocks | met |
| startup_dac | settle_en_us (us) | 1 | 0.74 | 0.63 | 0.71 | 0.73 | schematic | met |
| startup_dac_ramp | settle_ramp_us (us) | 11 | 8.29 | 9.84 | 9.14 | 7.09 | schematic | met |
| startup_highside | leak_ua (uA), supplies together | 1 | 0.047 to 0.068 | 0.047 to 0.067 | 0.049 to 0.069 | 0.048 to 0.069 | schematic | met |
| startup_highside_junction | fwd_analog_max_v (V), supplies together | 0.3 | 0.033 to 0.054 | 0.088 to 0.101 | 0.035 to 0.057 | 0.024 to 0.039 | schematic | met |
| overhead | overhead_ua (uA), stretch | 120 | 34.0 |  |  |  | extracted core | met (stretch) |
| idle_fast | i_na (nA), stretch | 1000 |  |  |  | 269 | extracted core | met (stretch) |

The datasheet (doc/datasheet.md) describes the channel, its pins, its sequences and the overstress monitor. doc/stim_core.md describes the drawn core, doc/exits.md the exit cases and doc/crossed_corners.md the block benches at the crossed corners. doc/design_review.rst holds the review findings and the run that covers each. doc/failures/ keeps a note for each design failure met on the way.

## Commands

    make pulse    # one full-scale pulse on 1 kOhm + 33 nF at typical, printed and plotted to build/pulse/
    make test     # the whole check: tool tests, the logic and layout builds, and signoff run on every configuration

`make test` is what CI runs (.ci/run). Other targets: `make logic` (Yosys onto sky130_fd_sc_hd and the SPICE netlist of kit cells), `make layout` (the core's GDS and its extraction into build/layout/), `make crossed` (the block benches at the crossed corners, benches/crossed.toml), `make resets` (a whole pulse with a reset and the clock stopped in each phase), `make tools-test`.

## Tools

The project needs ngspice 45, Yosys with the kit's Liberty, Magic, Netgen and KLayout for the core's layout, Python 3 with the packages in requirements.txt, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command, which holds every bench figure to the specification's rows (signoff/stim.toml with the locked signoff/stim.limits.toml, and signoff/core.toml with the locked signoff/core.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and every open item stands in signoff/pending, which CI prints.
