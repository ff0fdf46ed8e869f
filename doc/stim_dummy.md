# stim_dummy: dummy electrode for the production test

stim_dummy is an on-chip electrode of 20 kOhm and 20 pF in series, hung from E1. The production test (rtl/stim_test.sv) drives one first phase at code 1 into it with E1 held at HVDD by SWH1, and counts TCLK periods from the DAC turning on to the comparator firing. At 75 uA the capacitor's side of the dummy steps down by 1.5 V when the DAC turns on and then ramps down at 3.75 V/us, so the count checks the DAC, the cascode, the comparator and the high-side switch in one run, with no electrode on the pads.

## Circuit

XRES runs from E1 to PLATE, and eleven MIM units run from PLATE to TL. T_D joins TL to DT, the node between the SWD switches and the cascode, so that the DAC draws the dummy's current through the cascode as it draws an electrode's through SWD. T_G grounds TL. Both switches are nfet_g5v0d10v5 with their gates driven from 0 to VHL by two copies of stim_lowside_driver, the LVDD-to-VHL shifter and buffer of the ground and DAC switches, which the cell includes from cells/stim_lowside.spice. The channel includes that file twice, and ngspice keeps the first copy of each subcircuit with a warning. Outside the test the logic closes T_G at rest and opens it during a pulse, so that the dummy floats on E1 and draws no charge through the electrode.

While the dummy follows E1 up, TL rises to about 8.6 V and T_D, gate at VHL, passes DT up only to VHL less a threshold, about 2.7 V. The cascode then holds DX at LVDD less a threshold. Once the DAC is on, T_D saturates until TL falls below about 3 V; with 7.5 V on TL, the kit model drives 7.5% of its drain current into the substrate by impact ionisation (0.13% at 6 V), which leaves the dummy without passing the DAC and shortens the ramp slightly.

## Ports

`.subckt stim_dummy E1 TL DT T_D T_G VHL LVDD GND`

| Port | Dir | Expects or delivers |
|---|---|---|
| E1 | io | the electrode terminal, 0 to HVDD. Loads it with 20 kOhm and 20 pF in series to TL. |
| TL | io | the dummy's low side; 0 V while T_G is on, up to about 8.6 V while the dummy follows E1 to HVDD 9.0 V |
| DT | io | the core's node between SWD and the cascode; 0.1 to 3 V during the test, 75 uA at code 1 |
| T_D | in | LVDD logic, high joins TL to DT |
| T_G | in | LVDD logic, high grounds TL |
| VHL | supply | HVDD - 5 V, the switches' gate rail |
| LVDD, GND | supply | 1.62 to 1.98 V, ground and substrate |

## Sizes

| Device | Size | Reason |
|---|---|---|
| XRES | res_high_po, w 1.41 um, l 85.6 um, 20.0 kOhm at tt | w 1.41 um, twice the comparator's resistors: grounding E1 at the end of the test drives up to 0.37 mA through it, 0.26 mA per um |
| XCAP0 to XCAP10 | cap_mim_m3_1, 11 x 30 x 30 um, 1.82 pF each, 20.0 pF at tt | 30 um is the kit's largest side; bottom plates (metal 3) on PLATE, so that their substrate capacitance does not hold TL back |
| XSWT_D | nfet_g5v0d10v5, W 10 um, L 0.5 um | 196 Ohm at tt and 232 Ohm at ss_hot with the gate at 4.0 V and the source at 0.15 V: 17 mV at code 1 |
| XSWT_G | nfet_g5v0d10v5, W 10 um, L 0.5 um | holds TL within about 0.1 V of ground while the charged capacitor discharges through the resistor |
| XSHIFT_D, XSHIFT_G | stim_lowside_driver | the existing 0-to-VHL driver; sized for a 120 um gate, so fast on a 10 um one |
| XRGATE_G | res_high_po, w 0.35 um, l 105 um, about 100 kOhm | slows T_G's gate to a few nanoseconds, so its charge no longer kicks TL below -0.3 V as a pulse opens it (failures/stim_dummy-tl-phase1-kick.md) |

## Results

We ran benches/testmode_channel.sp, the whole channel with the core extracted and the other blocks as schematics, through a temporary bench entry: `signoff sim signoff/stim.toml testmode_channel --corner ss_hot` on 2026-12-21, HVDD 9.0 V, no electrode. That version of the deck shifted at 11 us, took steps of at most 50 ns at the default tolerance, and timed CMP from its first rise.

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| count | not obtained | 47 | not run |
| fired | not obtained | 1 | not run |
| fire_us (us) | not obtained | not measured | not run |
| tl_min_v (V) | not obtained | -0.377 | not run |
| tl_max_v (V) | not obtained | 8.616 | not run |
| e1_min_v (V) | not obtained | -0.189 | not run |
| e1_max_v (V) | not obtained | 9.066 | not run |

- ss_hot: the DAC turned on at 5.65 us. CMP also gave a 6 ns pulse at 4.62 us in the preset, as the comparator's bias came up 0.5 us after EN, so the first-rise measure printed -1.03 us; the deck now takes CMP's last rise. The test ignores CMP outside the count.
- tl_min_v at ss_hot is a 0.3 ns spike as T_G's gate falls with TL floating. TL then holds -0.185 V for 170 ns, following E1, which SWG1's falling gate pulls to -0.19 V with only the pad's 250 fF on it, until SWH1 closes. Only the held value counts against the 0.3 V junction rating.
- tt: two runs of the first deck left the test logic in its settle step for the whole run (doc/failures/testmode_channel-flops-at-tt.md). The deck now holds reltol to 1e-4; with it the first 0.9 us at tt counted correctly, and the whole run has not been repeated.
- ff_hot was not run.

Expected at tt: 75 uA into 20 kOhm and 20 pF from TL at about 8.6 V gives a 1.5 V step and 3.75 V/us down to the 0.13 V threshold, about 1.9 us or 38 counts, plus two for the synchroniser.

The deck now runs inside the testmode command bench, with reltol 1e-4 and the shift at 10.5 us. In the CI runs it counted 43 at tt, 47 at ss_cold, 47 at ss_hot and 39 at ff_hot, each with the dropout flag set, one count below the model at every corner (README's table, row testmode).
