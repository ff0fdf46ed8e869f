# Registers of the logic flipped on long time steps

With the kit cells extracted (C only) and Gear at the default truncation tolerance, the compressed pulse at
ff_hot (6.6 nF, 20 us phases) showed two registers change state without their clock: the handover register
set at 45.24 us with CMP at 0 V and its clock input at 0 V, and SWH_R's entry of the closing register rose at
the falling CLK edge into phase 1, half a cycle early. Each flip came on the first short step after a run of
steps that had grown to 98 ns, and the slave latch's inner nodes left the rails (4.2 V on a stack node).

Cause: a solver artifact, not a logic path. The same pulse with forced 1 ns steps around the comparator's
trip, and the same pulse with the largest step at 20 ns, fired on CMP (0.133 V at ff_hot, both) and moved
SWH_R at the rising edge.

Fix: the channel benches limit the largest step (see benches/pulse_rc.sp), and pulse_rc prints rest_open_ns,
the time both ground switches are open at rest, which any register upset at rest would show.
