# A false junction stress at the start of phase 1 in the exits bench

The first exits runs at tt (illegal STATE in phase 1, POL 0) gave fwd_analog_max_v 0.60 V on SWG0's drain, with E0
at -0.70 V at 1.503 us. The exit itself, at 3.5 us, left both terminals within 0.05 V of ground.

Cause: the bench starts from a charged electrode, and in rest both ground switches carry the 3.4 mA that its
capacitor drives through its 1 kOhm. Both open at the falling edge of CLK that takes the logic into phase 1, so that
current charges the 250 fF pad loads and E0 falls to the junction clamp within nanoseconds. A real pulse enters
phase 1 with its electrode discharged by the closing short, so this stress belongs to the bench, not to the channel.

Fix: the bench saves its run from 2.6 us on (the tstart of `.tran`), after the phase 1 switches have closed and
before any exit, so the terminal extremes and the overstress monitor see the exit and not the artificial entry.
The start of phase 1 on a discharged electrode stays covered by pulse_rc.
