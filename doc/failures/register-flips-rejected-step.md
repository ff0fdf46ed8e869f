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

## The flip at ff_hot, and the charge tolerance

With steps of at most 20 ns, pulse_rc at ff_hot still moved one register on its own: the negative-edge register of
the state sampling (dfrtn_1) rose at 220.0508 us, as STATE returned to rest, with CLK_N high for 50 ns already.
Every inner node of the flip-flop moved in one step of 0.38 ns, the slave's among them, though both its transfer
gates were off; its D rose in the same step only because Q feeds the hold gate (o22a_1) in front of it. The same
register moved with 100 ns and with 10 ns steps. It is the flip above again, on a different register: a trial step
across the STATE edge whose iterates the retry kept.

The cause of the long trial steps lies in the truncation test. ngspice bounds the local error of each charge by
reltol times the larger of the charge and chgtol, which defaults to 10 fC. The kit cells' nodes carry a few fF
(their extracted capacitances and gates of 0.36 to 1 um by 0.15 um), a few fC at most at 1.8 V, so the test allowed
them errors of several times reltol, steps ran across their edges, and the iterates of a step that failed to
converge could swing a whole latch. With chgtol at 1 fC no register moved at any corner in the runs of the table
below; the CI run after them found one at ff_hot ("Attempt 2 in the CI run").

Attempt 2, every run on a copy of the CI run's pulse_rc deck (commit 5597038, extracted core, extracted kit cells)
with the options changed, `ngspice -b` under GNU time on cores shared by five to seven such runs, register_moves from
tools/register_edges.py on its raw file. Points are the run's accepted time points.

| Options beyond gear, gmin 1e-10, klu | Largest step | Corner | CPU s | Points | register_moves |
|---|---|---|---|---|---|
| none (the CI run's) | 20 ns | ff_hot | 1,224 | 33,450 | 1, the dfrtn_1 above |
| reltol 3e-4 | 20 ns | ff_hot | 1,490 | about 39,600 | 1, the handover register at 184.424 us with its clock at 0.9 uV |
| none | 10 ns | ff_hot | 1,629 | about 53,700 | 1, the dfrtn_1 above |
| trtol 1 | 20 ns | ff_hot | 1,686 | about 44,600 | 0 |
| chgtol 1e-16 | 20 ns | ff_hot | 1,942 | about 53,500 | 0 |
| chgtol 1e-15 | 20 ns | ff_hot | 1,523 | 41,345 | 0 |
| chgtol 1e-15 | 20 ns | tt | 1,629 | | 0 |
| chgtol 1e-15 | 20 ns | ss_cold | 1,530 | | 0 |
| chgtol 1e-15 | 20 ns | ss_hot | 1,588 | | 0 |
| chgtol 1e-15 | 100 ns | ff_hot | 1,279 | about 25,900 | 0 |
| chgtol 1e-15 | 100 ns | ss_cold | 1,072 | | 0 |
| chgtol 1e-15 | 100 ns | ss_hot | 1,108 | | 0 |
| chgtol 1e-15 | 100 ns | tt | 1,197 s of analysis (make order's committed copy, on the core with the wider well-off switches) | | 0 |

chgtol at 1 fC with 20 ns steps costs about 40% more than the CI run's settings, which would put pulse_rc near the
25-minute limit for one simulation. With 100 ns steps it costs about the same as before, and ss_cold, where 100 ns
steps lost the handover at the default chgtol, hands over at 0.167 V with no register moving. pulse_rc ran with
chgtol = 1 fC and steps of at most 100 ns from commit 8f7cb34. tools/register_edges.py then accepts a register's edge until 100 ns after
its move; in that tt run the handover register's output crossed half the supply 0.4 ns after CMP did, so it followed its edge.

| Figure (chgtol 1e-15, 100 ns, against the CI run) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fire_v (V) | 0.15316 / 0.15332 | 0.16698 / 0.16703 | 0.18074 / 0.18087 | 0.13693 / 0.13692 |
| q_err_pct | 1.100 / 1.072 | 1.528 / 1.577 | 1.359 / 1.377 | 0.626 / 0.627 |
| overhead_ua | 33.942 / 33.985 | 32.752 / 32.755 | 33.079 / 33.087 | 36.943 / 36.984 |

The tt column is make order's committed copy, on the core with the wider well-off switches
(failures/exits-swd-well-lags-ground.md); the other corners ran the CI run's core. register_moves stays a row at every
corner, and the CI run that the README names gives its figures.

## Attempt 2 in the CI run

The fresh-clone CI run of f096425 (chgtol at 1 fC, steps of at most 100 ns, the core with the wider well-off
switches) lost the handover at ff_hot: the handover register (dfrtp_1) set at 184.449 us with its clock at 0.5 uV,
CMP never crossed half the supply, and fire and recover had no value. tt, ss_cold and ss_hot gave 0 moves. On a copy
of that ff_hot deck (`ngspice -b`, shared cores); the copy of the earlier ff_hot deck, on the core as it was, had
moved none with the same settings, and we have not traced what the wider switches changed at the trip:

| Options beyond gear, gmin 1e-10, klu | Largest step | CPU s | register_moves | fire_v (V) |
|---|---|---|---|---|
| none | 20 ns | 1,159 | 1, the dfrtn_1 at 220.0508 us | 0.1369 |
| chgtol 1e-15 | 50 ns | 1,260 | 0 | 0.0455, the handover early |
| chgtol 1e-15 | 100 ns (the CI run) | | 1, the handover register | none |

So the charge tolerance removes the flips of the state registers, but with steps longer than 20 ns it does not keep
the comparator's trip out of a rejected step, and with 20 ns steps it costs about 40% more, which the budget for the
whole check does not hold. pulse_rc is back on steps of at most 20 ns at the default chgtol, and register_moves stands
in signoff/pending with this second attempt, missed at ff_hot by the dfrtn_1 above.
