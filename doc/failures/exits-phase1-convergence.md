# Time step collapse in phase 1 of the exits bench

The first exits walk at tt (RST_N in phase 2 after the handover, POL 0, capacitor started at 1.33 V, 2 us for
each phase) ran for 12 minutes without finishing. A copy run to 3.06 us showed the step cycling from 1 ps to 36 ps
from the rising CLK edge at 3.0 us on, about 20 Newton iterations a point, with every node still to within
microvolts. The same deck with `trtol=1` or with `.option rshunt=1e12` stopped at 2.08 us and 2.26 us with
"Timestep too small ... trouble with node vlvdd#branch", as the phase 1 switches closed with E0 near 6.9 V.

Cause: not traced to a device. The LVDD current does not converge at steps above about 36 ps in that state. The
same walk with the capacitor started at 3.55 V (E0 near 4.7 V in phase 1) ran at the normal rate, and so did
the case itself once it started at 1.32 V, with everything else unchanged up to 3 us.

Fix: none in the bench beyond the 1.32 V start; the convergence depends on 10 mV of electrode voltage, so a
case that stalls at another corner is this failure and not a slow exit. The channel benches that pass through
phase 1 with E_A between 6 and 8 V (pulse_rc) may meet it too.

Later: channel runs stopped with the same message on the LVDD current when the deep n-well junctions carried the
combined library's series resistor ("Channel runs stalled on the deep n-well junctions"), which this bench had
at the time. That is the likely cause; the 1.32 V start was not changed back to check it.
