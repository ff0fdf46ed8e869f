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

Fix: the bench runs with gmin at 1e-10 S (`.option method=gear gmin=1e-10`), as the pulse benches do after the
same kind of flip at ff_hot ("Registers of the logic flipped on long time steps"). The walk of way 5 with POL 0 at
tt is then right at 50 ns steps, and its figures lie within 10 mV of the 1 ns run (exits.md, Integration).
