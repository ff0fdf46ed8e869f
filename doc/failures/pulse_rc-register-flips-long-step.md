# Registers of the logic flipped on long time steps

With the kit cells extracted (C only) and Gear at the default truncation tolerance, the compressed pulse at
ff_hot (6.6 nF, 20 us phases) showed two registers change state without their clock: the handover register
set at 45.24 us with CMP at 0 V and its clock input at 0 V, and SWH_R's entry of the closing register rose at
the falling CLK edge into phase 1, half a cycle early. Each flip came on the first short step after a run of
steps that had grown to 98 ns, and the slave latch's inner nodes left the rails (4.2 V on a stack node).

Cause: a solver artifact, not a logic path. The same pulse with forced 1 ns steps around the comparator's
trip, and the same pulse with the largest step at 20 ns, fired on CMP (0.133 V at ff_hot, both) and moved SWH_R
at the rising edge. A largest step of 50 ns alone still flipped the handover register at ff_hot. With gmin at
1e-10 S in place of the default 1e-12 S and steps of up to 200 ns, the register set on CMP's edge and SWH_R moved
at the rising edge. The exits bench met the same flip at tt (a negative-edge register following STATE with CLK
high) at a 50 ns step, and gmin at 1e-10 S cleared it there too.

Fix: the channel benches (pulse_rc, pulse_r, reset, exits) run with `.option method=gear gmin=1e-10` and a
largest step of 100 ns (50 ns in exits). The added conductance across every junction carries about 0.5 uA over
the whole channel, which the overhead figure includes; the idle bench keeps the default. pulse_rc prints
rest_open_ns, the time both ground switches are open at rest, which any register upset at rest would show.
