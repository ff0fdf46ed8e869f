# The exit at the end of phase 2 hands over without the comparator

## What we saw

On the logic with the kit clock gates and the level-sensitive handover latch (build/logic of 2026-12-21 22:36, commit 705fb35), exits way 1 (end of PHASE2 after the handover) misses exit_high at tt and ff_hot, at both polarities. The channel's own devices exceed their ratings in the same runs:

| Run (`signoff sim signoff/stim.toml exits`) | e_high_v (V) | hv_vgs_analog_max_v (V) | fwd_analog_max_v (V) | handover |
|---|---|---|---|---|
| tt, POL 0, way 1 | 0.677 | 5.67 | 0.670 | 1 |
| ff_hot, POL 0, way 1 | 0.663 | 5.66 | 0.660 | 1 |
| ff_hot, POL 1, way 1 | 0.615 | 5.61 | 0.609 | 1 |

The cosim note's run of the same case, on the logic before the latch, gave 0.111 V. The ways into rest through RST_N in phase 1 (way 2) are unchanged: -0.175 V (tt, POL 1), -0.187 and -0.183 V (ff_hot).

In the tt run with POL 0, phase 2 starts at the falling CLK edge of 4.50 us. H0 rises at 4.504 us, together with B0 and before CMP has moved: CMP stays below 50 uV for the whole run. SWG0 is still closed then, so SWH0 turns on into a grounded E0 (E0 lifts to 0.27 V) until ON0 reports at 4.528 us and G0 falls. E0 then jumps to HVDD and carries the charged electrode with it: E1 peaks at 10.18 V, HVDD + 0.68 V, at 4.534 us, and 5.67 V stands across XSWC of SWH1 from gate to source.

With the netlist's Liberty delays in Icarus (build/logic/stim_logic_pulse_cosim.vvp in place of the zero-time program, the same deck otherwise), the same case still turns H0 on at 4.504 us with CMP below 50 uV, and gives e_high_v 0.642 V. The zero-time program is therefore not the whole cause.

## Cause

Not traced. The handover latch (`fired` in rtl/stim_ctrl.sv) is set at the start of phase 2 with CMP low. Its set term is CMP && PHASE2, so either CMP reaches the logic high, or the synthesised latch takes a hazard as PHASE2 arms it. We have not checked which, nor whether pulse_rc, whose logic is extracted kit cells, does the same.

## Fix

None yet. On this logic exit_high, exit_hv_vgs and exit_junction miss in way 1 at tt and ff_hot, the corners we ran.
