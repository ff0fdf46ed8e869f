# A false handover path from a long time step

pulse_rc at tt with `.tran 50n 421u 0 200n` showed E0 at -0.64 V at the handover, a forward-biased junction,
with SWG_A already open and SWH_A not yet on. ON_A appeared to rise together with H_A, before the switch's gate
moved.

Cause: the step was 320 ns across the comparator's edge, and the trapezoidal solution took a path that finer
steps do not reproduce. The same pulse compressed five times (6.6 nF, 20 us phases) with 1 ns forced steps
around the handover showed the right order: H_A, the gate 25 ns later, ON_A, then SWG_A, with E0 at 0.35 V during
the overlap and never below -0.02 V. The trapezoidal method also rang at the end of the pulse, node voltages
alternating by a few mV from step to step.

Fix: the channel benches use Gear integration with trtol=1 (`.option method=gear trtol=1`). The compressed
pulse then gave the same handover as the forced fine steps (E0 no lower than -0.033 V) with a 200 ns largest
step. It costs about three times the points of the default.
