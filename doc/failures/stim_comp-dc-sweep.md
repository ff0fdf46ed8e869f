# stim_comp: DC sweep lands on the wrong branch

In the first comp_block deck, a DC sweep of DX from 0.6 V down read the falling trip at 0.1409 V at tt while the reference was 0.1289 V, and showed no hysteresis. A slow transient ramp of the same circuit read 0.1304 V falling and 0.1418 V rising.

Inside the hysteresis window both output states are valid operating points, and the DC sweep's solver moved to the other one about 12 mV early. We replaced the sweep by a ramp of 2 mV/us in a transient (0.1 mV of resolution with a 50 ns step), which follows the state the circuit is in.
