# SWD's well lags E in an exit that grounds E at once

## What we saw

At ff_hot with POL 1, the interphase exits by RST_N and by an illegal STATE (exits ways 3 and 7) held SWD0's drain
(E0) 0.367 and 0.377 V forward of its isolated p-well for 1 ns, against 0.3 V, with a peak of 0.64 V. The last CI
run with the logic as kit cells gave at most 0.273 V there; the logic event-driven in zero time gave the misses.

## Cause

In the interphase with POL 1, SWD0 is on and its well (BODY0) sits at DX, 1.38 V, while E0 holds the electrode's
3.46 V. The exit turns SWD0 off and SWG0 on from the same logic edge. SWG0 pulls E0 from 3.2 V to 0.1 V in about
0.2 ns. The well follows only partly through its junction and wiring capacitance (to 0.75 V), and the 4 um well-off
switch then needs about 2 ns to pull it the rest of the way, so E0's drain junction in the well conducts meanwhile.
The kit-cell logic happened to close SWG0 about 0.3 ns after it opened SWD0, which gave the well a head start; with
both drives on the same edge it has none.

| Run (ff_hot, POL 1, way 3, working tree, extracted core, logic event-driven) | Well-off switch | Forward bias held 1 ns | Peak |
|---|---|---|---|
| before | W 4 um | 0.367 V (SWD0 drain to well) | 0.639 V |
| extracted netlist edited, W 16 um | W 16 um | 0.177 V | 0.534 V |
| after, layout redrawn (`signoff sim signoff/stim.toml exits --corner ff_hot --at pol=1 --at way=3`) | W 16 um, 4 fingers | 0.167 V | |
| the same, way 7 | W 16 um, 4 fingers | 0.168 V | |

## Fix, taken out again

The well-off switches were made W 16 um in four fingers of 4 um, in the schematic and in layout/stim_core.tcl, which
keeps their footprint's height. The core stayed DRC clean and LVS matched (`signoff run signoff/core.toml --only
lvs,drc`), and all 80 exit cases held at most 0.245 V (`signoff sim signoff/stim.toml exits`, working tree).

In the fresh-clone CI runs with the wider switches, pulse_rc at tt (KLU, default reltol and chgtol, steps of at most
20 ns, commit a8d5da1) then saw the handover register miss its clock edge at 183.125 us with D high: the handover
came late, q_err_pct was 13.8 and recover_us 36.9. In the run of f096425 the planted fault highside_cascode_gate
stopped pulse_r at ss_hot on a time reversal in Icarus (failures/cosim-time-reversal.md). We had no time left to trace
either, so the circuits went back to those of the last landing, and exit_junction stands in signoff/pending again. The
change stays the first candidate for the row; it needs pulse_rc at every corner before it lands.
