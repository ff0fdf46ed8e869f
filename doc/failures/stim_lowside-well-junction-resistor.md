# Channel runs stalled on the deep n-well junctions

With the kit's p-well to deep n-well junction (sky130_fd_pr__model__parasitic__diode_pw2dn from the combined
library) on each SWD well, the compressed pulse stopped at the start of phase 1 with "Timestep too small" at tt
(Gear, trtol=1) and at ff_hot (Gear, default trtol), and itl4=100, rshunt=1e12 and gmin=1e-11 did not help.

Cause: the combined model gives the junction a series resistance of 900e-12 Ohm um2, which ngspice divides by
the area, so a 600 um2 junction hangs on an inner node 1.5 pOhm from the well. The well floats between its two
switches for a moment at every SWD edge, and the matrix then has a pivot ratio past anything ngspice can solve.
The same runs with that resistor set to zero went through at tt and ff_hot, and the substrate to deep n-well
junction (between GND and LVDD, both stiff) did no harm with its resistor.

Fix: the p-well junction uses the kit's own ngspice model without the resistor
(sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor), scaled by the combined library's corner parameters
so that its capacitance is the same (cells/kit_junctions.spice, included in every simulation by
signoff/stim.toml). Both models give 23.7 fF for 100 um2 at 1.8 V reverse bias at tt.
