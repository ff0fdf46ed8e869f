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

The synthesised latch raced with itself as PHASE2 armed it. Yosys made the `fired` latch a dlxtn_1 whose data is
!fire_clear and whose enable opens on fire_clear or fire_set. Arming drops fire_clear, which raises the data and
closes the enable in the same moment, and the latch took the new data before it closed: the handover set with CMP
low. The race is in the netlist itself, so the Liberty delays did not remove it either. pulse_rc hands over later in
phase 2, with the electrode still charged, so its runs did not show it.

## Fix

The handover is again a flip-flop (dfrtp_1) clocked by fire_set, with fire_clear on its reset: arming releases the
reset while the clock stays low, so nothing is taken until the comparator fires. A latch for the handover needs its
clear on a reset pin of its own, which abc does not give from this RTL.
