# The model's test count runs 6 counts short at tt

Attempt 1 of 3 at the testmode row (model against transistors within 2 counts).

## What we saw

`signoff sim signoff/stim.toml testmode --corner tt` (working tree of 2026-12-21, extracted core, HVDD 9.0 V): the transistors counted 43 with the dropout flag set, and the model, from the same corner's block runs, predicted 37. The transistors took 2.08 us from the DAC turning on to CMP rising. The fresh-clone CI run (commit 39717a7) gave the same picture at the other corners: the model 41 and the transistors 47 at ss_cold, the model 39 and the transistors 47 at ss_hot, the model 34 and the transistors 39 at ff_hot. The transistors count 5 to 8 more than the model at every corner run, about 0.3 to 0.4 us longer, so the cause is systematic.

## What we know of the cause

- The dummy measured 19.98 kOhm and 19.97 pF, and T_G 227 Ohm, in the block runs, so the ramp of 3.75 V/us is common to both.
- The model passes DT through T_D up to the clamp that SWD sets (a 100 um switch). T_D is 10 um, so its clamp at 75 uA lies lower, and the model starts the count with DT and DX higher than the transistors do.
- At the start of the ramp, with 7.5 V on TL, the kit model drives up to 7.5% of T_D's current into the substrate by impact ionisation (stim_dummy.md). That current leaves the dummy without reaching the DAC, so the transistors ramp faster, not slower; it does not explain a longer count.
- The model's comparator delay for the test (35 ns at tt) comes from a ramp driven through SWD0 by a voltage source, not from the dummy.

- A block run of the core and the dummy at tt (HVDD 9.0 V, E1 stepped to 9 V by a source, T_D closed, EN on, then B0) ruled out a slow start at code 1: the dummy's current reached 90% of its 74.8 uA within 30 ns. At the end of that preset TL sat at 8.55 V, DT at 3.00 V and DX at 1.17 V. A lower TL would shorten the transistors' count, not lengthen it.
- By hand, from 8.55 V: 1.5 V across the resistor, 3.75 V/us down to the threshold, and 5.5 pF of DT and DX joining the last 0.9 V, give about 1.95 us to CMP. The transistors took 2.08 us, and the model's count puts it near 1.7 us, so both sides part from the hand figure, in opposite directions.

## Attempt 2: the model's test ran with an electrode on the pads

We traced the model's test every 50 ns at tt, from the parameters of a testmode run of the working tree of 2026-12-21 (block runs of the same circuits as the CI run): E1, the dummy's plate, TL, DT, DX and the DAC's current. With SWH1 closed, E1 sat at 7.7 V, not at 9.0 V. The model's test bench left the model's default electrode, 1 kOhm + 33 nF, between E0 and E1, with E0 grounded through SWG0, so SWH1's 175 Ohm carried 7.5 mA into it for the whole test. TL therefore started the count 1.3 V low, about 0.35 us or 7 counts short. The transistor test has no electrode on the pads, as the test is specified.

Fix: the model takes +no_electrode, which leaves E0 and E1 with their pads only, and the testmode bench passes it. Traced again, E1 holds 8.99 V and TL starts the count at 8.72 V; the model counts 44 at tt and 40 at ff_hot from the same parameter files, against the transistors' 43 and 39.

## Result

`signoff sim signoff/stim.toml testmode --corner C` at each corner on the working tree with the fix (extracted core, HVDD 9.0 V):

| Corner | Model | Transistors | count_err |
|---|---|---|---|
| tt | 44 | 43 | 1 |
| ss_cold | 48 | 47 | 1 |
| ss_hot | 48 | 47 | 1 |
| ff_hot | 40 | 39 | 1 |

The row testmode is met at every corner, and it left signoff/pending. The model's window is 40 to 48 counts (datasheet, production test).
