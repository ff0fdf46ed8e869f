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

Every figure is from the schematic: first-cut transistors with estimated wire loads and the logic as kit cells, in ngspice through `signoff sim` (signoff 1.6c). No layout is drawn yet, and the model does not exist yet. Limits are the specification's.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|---|
RESULTS_TABLE

The datasheet (doc/datasheet.md) describes the channel, its pins, its state table and the overstress monitor. doc/design_review.rst holds the review findings and the run that covers each. doc/failures/ keeps a note for each design failure met on the way.

## Commands

    make pulse    # one full-scale pulse on 1 kOhm + 33 nF at typical, printed and plotted to build/pulse/
    make test     # the whole check: tool tests, the logic build, and signoff run on every configuration

`make test` is what CI runs (.ci/run). Other targets: `make logic` (Yosys onto sky130_fd_sc_hd and the SPICE netlist of kit cells), `make resets` (a reset with the clock stopped in each phase, with the overstress monitor), `make tools-test`.

## Tools

The project needs ngspice 45, Yosys with the kit's Liberty, Python 3 with the packages in requirements.txt, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command, which holds every bench figure to the specification's rows (signoff/stim.toml and the locked signoff/stim.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and every open item stands in signoff/pending, which CI prints.
