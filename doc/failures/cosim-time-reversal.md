# Event-driven logic: time reversal, a wrong start and a race

## What we saw

With the logic in Icarus inside ngspice (d_cosim), the first exits run (`signoff sim signoff/stim.toml exits --corner tt --at way=2 --at pol=0`, working tree) stopped at 20 ps with "timestep too small" at a body node of the core. With the kit's UNIT_DELAY of 0.3 ns on the flip-flops and a d_cosim delay of 1 ps, the second stopped at 1.5 us after "XSPICE time is behind vtime" and "time reversal (3e-10->2.924e-10) in Icarus Shim VPI". With the logic in zero time and every output 300 ps behind its cause, exits ran, but pulse_r at ss_hot gave no current in phase 2 (fs_err_pct 100), and at tt it stopped at 5.5 us with "timestep too small".

## Cause

- ngspice's Icarus interface does not run the logic at the operating point: every output starts low, and the logic's rest levels (G0, G1 and T_G high) arrive at the first time step with a negative delay ("output scheduled with impossible delay").
- An output that Icarus schedules after its cause is found only once ngspice has stepped past it. d_cosim then cuts the analog step back to a third of its own delay after that output; at 1 ps that step failed, and ngspice then asked for a time that Icarus had already passed.
- The rest levels first came from the netlist with every input low, so G1 waited for GON0, which the probe held low.
- In zero time, PHASE2 arming the handover register raises its clock (CMP and armed, with CMP already high on a resistive load) and releases its reset (not armed and not ON_A) at the same instant. The order is then Icarus's, and the register stayed clear. The kit cells order the two by their delays (stim_ctrl-handover-register-race.md). Every output 300 ps behind its cause also took away the skew between the switch controls at a clock edge, which the kit cells have (0.3 ns from SWD_A opening to SWG_A closing at tt).

## Fix

tools/cosim_netlist.py writes the netlist again with each cell's outputs delayed by the typical Liberty's rise and fall delay at their load (50 ps input slew), and gives d_cosim 300 ps, so that a cut-back step is 100 ps long (at 100 ps, with 33 ps steps, the production test still stopped at 26 ns with "time reversal"). It reads the rest levels in Icarus with each gate sense following its switch's gate, returns the outputs that are high at rest through an inverting bridge, shows the logic every input low for the first 2.5 ns and holds the outputs at their rest levels for the first 5 ns: the delayed nets start unknown, and with GON0 and GON1 high from the operating point a loop of gates in the whole netlist stayed unknown, which the bridges turned into half-supply gate drives.

## Second failure on the way

With all that, pulse_r still stopped at the start of phase 1 (5.50 us, "timestep too small", at tt and ss_hot), after 226 s of ngspice at ss_hot for the 5.5 us before it, and the production test stopped at 3.9 us. Both held reltol to 1e-4, which the kit cells' flip-flops had needed. At the default reltol the same pulse_r deck ran its first 7 us in 7.4 s and passed the start of phase 1, so pulse_r, the model's transistor pulse and the production test now keep the default.

## Third failure on the way

With the cells' delays, the exit on RST_N in phase 1 (exits way 2 at tt) crawled through the reset at 3.3 us for over 3 minutes of ngspice and stopped at 3.303 us with "timestep too small"; with a tenth of the delays it was as slow. exits therefore runs the netlist in zero time (`--delay-scale 0`), where it ran every case tried in 10 to 26 s. The same delays also lost SWH_A's turn-off at the end of phase 2 in a pulse_r run at ss_hot, after the bench's windows; that one stays open (cosim.md).

## Fourth failure, in the first CI run

In the fresh-clone CI run of 850364b, the model bench's transistor pulse, on the netlist with the cells' delays,
stopped at three corners of four with "time reversal (22.539 us to 22.538 us) in Icarus Shim VPI", so model gave
no figure there. The pulse now runs the zero-time netlist, as the exits do: model at ss_cold then gave q_err_pct
0.693 and at ff_hot 0.843 (`signoff sim signoff/stim.toml model --corner C`, working tree). pulse_r and the
production test keep the delays, and ran at every corner in that CI run.

## Fifth failure, in the CI run of f096425

With the wider well-off switches of the core (failures/exits-swd-well-lags-ground.md), the planted fault
highside_cascode_gate stopped pulse_r at ss_hot with "time reversal (17.54054 us to 17.54053 us) in Icarus Shim VPI",
so the fault gave an error in place of a failed full_scale, and the check of the faults failed. The same run without
the fault passed at every corner. Largest steps of 20, 50 and 200 ns and KLU stopped at the same time. We tried on
copies of the tree, every corner of pulse_r with and without the fault (`signoff sim signoff/stim.toml pulse_r`):

| Netlist for pulse_r | Without the fault | With the fault |
|---|---|---|
| cells' delays, d_cosim 300 ps (as before) | met at every corner | time reversal at ss_hot |
| cells' delays, d_cosim 400 ps | no current in phase 2 at three corners | missed at every corner |
| cells' delays, d_cosim 500 ps | no current in phase 2 at three corners | missed at every corner |
| 1.2 times the cells' delays, d_cosim 300 ps | met at every corner, the same fs_err_pct as the CI run to 0.001 points | missed at every corner, 99.98 to 99.99% |

A longer d_cosim delay moved all of the logic's outputs behind CMP together, and the handover register then missed its
arming as in stim_ctrl-handover-register-race.md, which the cells' skews avoid. pulse_r took 1.2 times the typical
Liberty delays in the CI run of a8d5da1, where the fault was caught at every corner. That works round a fault of the
interface between ngspice and Icarus, which we have not found. It went out again with the wider well-off switches,
because the time reversal came only with them; pulse_r is back on the cells' delays.
