# The STATE register flips on the edge into the interphase in the exits bench

At tt with Gear at the default truncation tolerance, every exits case left phase 1 for rest at the falling CLK edge
at 3.5 us instead of entering the interphase, so no case reached the interphase or phase 2 and the comparator
never fired (handover 0, charge_v 3.21 V in the phase 2 cases). The same happened with the largest step at 50 ns,
10 ns and 5 ns. At ff_hot with 50 ns, and at tt with 1 ns, the walk was right and the handover came at 5.12 us.

Cause: a solver artifact in the logic's kit cells. The negative-edge register that holds seen[0] (a dfrtn_1 with
D on STATE0) followed STATE0 down at 3.051 us while CLK had been high since 3.002 us, so its slave did not hold.
The logic then saw STATE go from 00 to INTERPHASE, an illegal move, and aborted to rest. With 1 ns steps the
register held until the falling edge. Backward Euler (Gear with maxord=1) at 50 ns also held it, but moved the
monitor's figures by up to 53 mV from the 1 ns run.

Fix: none yet. No setting with the default truncation tolerance and a largest step of 5 ns or more reproduced the
1 ns run, and 1 ns costs about 6 minutes a case. The figures of the 50 ns runs at tt judge exits from phase 1 only.
