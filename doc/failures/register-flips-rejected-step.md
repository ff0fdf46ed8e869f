# The handover register set by a rejected time step

## What we saw

pulse_rc at ss_cold with the default reltol and KLU (`.option method=gear gmin=1e-10 klu`) handed over at 182.31 us
with no comparator edge: CMP never rose above 0.2 mV, so fire_v and recover_us had no value. The handover register
(a dfrtp_1 clocked by CMP through an and3_1, D high) went from 0 to 1.55 V in one step of 1.6 ns, with its clock
input at 2.4 uV and its reset high. Every inner node of the flip-flop moved in that step, and its slave's stack
node rose to 2.26 V. The same run of the gated logic, whose handover is a dlxtn_1 latch opened through a gate from
CMP, did the same at 182.36 us. At tt the latch set 2.4 ns before CMP rose, which tools/register_edges.py counts
as a move that no open gate explains.

| Run (working tree, extracted core, kit cells extracted) | Handover register | Moved at | DX then | Step before, step taken |
|---|---|---|---|---|
| pulse_rc ss_cold, flip-flop handover, default reltol, KLU | dfrtp_1 | 182.309 us | 0.139 V | 100 ns, 1.6 ns |
| pulse_rc ss_cold, latch handover, default reltol, KLU | dlxtn_1 | 182.357 us | 0.139 V | 100 ns, 1.6 ns |
| pulse_rc tt, latch handover, default reltol, KLU | dlxtn_1 | 183.086 us | near the trip | 2.4 ns before CMP |

## Cause

A step of 1.6 ns after one of 100 ns is the largest step cut twice by eight, which ngspice does after a Newton
iteration that does not converge. ngspice then retries the time point from the last iterate of the failed
attempt, not from the last accepted solution (dctran.c, the non-convergence branch cuts the step and calls the
iteration again with the solution vector as it was left). DX was 10 mV above the comparator's trip, and the
comparator's hysteresis makes the trip regenerative, so the long trial step did not converge and its iterates
swung CMP high. The register caught that swing. On the retry CMP settled low again, but a register holding 1 is a
solution of the circuit at any step, so the handover stood. A step rejected for its truncation error is retried
from its own solution in the same way, so a trial step that crosses the trip and is cut back before it leaves the
register set early.

The earlier flips (failures/pulse_rc-register-flips-long-step.md, failures/exits-register-flip-state-edge.md) came
in the same way, on the first short step after a run of long ones.

## Fix

- The cause lies in the simulator's retry, so no latch, gate or flip-flop of the logic can refuse a state that a
  failed iterate gave it. What the design can do is keep the comparator's trip inside short steps: pulse_rc holds
  its largest step to 20 ns. At ss_cold, where 100 ns steps lost the handover, the run with 20 ns steps fired at
  0.167 V with no register moving on its own (table below). At ss_hot the handover latch still set 10 ns before
  CMP rose, on a step cut from 20 ns to 8 ns, and CMP rose on its own after it.
- tools/register_edges.py counts a move as explained when its register's edge, reset or open gate comes from 10 ns
  before the move until one largest step of the run after it: a trial step that crosses the edge can carry the
  register's change at most one step early. A register that moves with no edge at all, as the two handovers above
  did, is counted, and the rows register_moves, register_misses and idle_register_moves hold the count at 0 at
  every corner, so such a run gives no signed-off figure.
- The benches that judge only the channel's own devices run the logic event-driven (doc/cosim.md). ngspice backs
  up the event queue with every rejected step, so their logic has no such upset.

CPU s is GNU time's user time of `signoff sim signoff/stim.toml pulse_rc --corner C`, on cores shared with other
runs; register_moves is tools/register_edges.py as committed with this note, read on each run's raw file.

| pulse_rc run (working tree, extracted core, extracted kit cells) | Largest step | Options | CPU s | fire_v (V) | register_moves |
|---|---|---|---|---|---|
| ss_cold, flip-flop handover | 100 ns | gear, gmin 1e-10, klu | 766 | none | 1 |
| ss_cold, latch handover | 100 ns | gear, gmin 1e-10, klu | 802 | none | 1 |
| ss_cold, latch handover | 100 ns | gear, gmin 1e-10, klu, itl4 50 | 898 | none | 1 |
| ss_cold, latch handover | 100 ns | gear, gmin 1e-10 (sparse) | 1,039 | none | 1 |
| ss_cold, latch handover | 20 ns | gear, gmin 1e-10, klu | 1,088 | 0.167 | 0 |
| ss_hot, latch handover | 20 ns | gear, gmin 1e-10, klu | 1,207 | 0.181 | 0 |

## Still open at ff_hot

With the flip-flop handover and steps of at most 20 ns, pulse_rc at ff_hot (working tree of commit 51e3a7e with the
flip-flop restored) still moves one register on its own: the negative-edge register of the state sampling
(dfrtn_1) took a 0.5 ns glitch of its D at 220.05 us, as STATE returned to rest, with CLK high for 50 ns already.
The same register moved at the same time with 100 ns steps, and the runs at reltol 1e-4 of the first step did not
move it, at more than 25 minutes a run. The row register_moves stands in signoff/pending with this first attempt.
