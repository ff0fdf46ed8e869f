# Handover without the comparator at ff_hot (open)

In pulse_rc at ff_hot the handover register set at 184.27 us with DX at 0.113 V, while CMP stayed below 20 uV
and the register's clock input stayed at 0 V. The pulse then completed normally (phase charges 111.7 and
112.0 nC), but the fire and recover rows have no value at ff_hot, and SWG1's drain junction reached 0.37 V.

Cause: not traced yet. VT at ff_hot is 0.113 V, so the register set within a millivolt of the comparator's own
trip point, after a 95 ns step. The flip-flop's output changed between two points 0.2 ns apart with no edge on
its clock or reset.

Next: a run with forced fine steps around the trip at ff_hot, to tell a simulation artifact from a real path
(for instance through the comparator's first stage into the logic).
