# Electrode sweep: 1 kOhm + 10 nF stopped at the interphase on transistors

The first run of `make sweep` (working tree of 2026-12-21, tt, extracted core) stopped its transistor case 1 kOhm + 10 nF at 106.005 us, 255 ns into the interphase, with "Timestep too small" on the body node of the pull-down NMOS of SWG1's gate driver (X111 of the extracted core). The deck was model/pulse_scaled.sp with the electrode and the timing replaced: Gear, gmin 1e-10, reltol 1e-4. The other transistor case, 2 kOhm + 33 nF, ran to the end with the same settings.

We ran the stopped deck again in two variants:

| Variant | Result |
|---|---|
| reltol 1e-4 and rshunt 1e12 | stopped at 106.005 us again, now on LVDD's source current |
| ngspice's default reltol | ran to the end: Q1 93.41 nC, Q2 111.69 nC, CMP at E1 0.151 V, lowest terminal E1 at -0.686 V (215.5 us), highest E1 at 9.52 V (188 us) |

Cause: not found. On 10 nF, phase 1 drives E0 into dropout long before the interphase (1.125 mA fills 10 nF to 9 V in 80 us), so the interphase starts with E0 near ground and the electrode charged to nearly HVDD, and the step fails 255 ns later. We did not trace it further.

Fix: the sweep's transistor cases run at the default reltol (model/sweep.py). The known hazard of the default is the handover register missing the comparator's edge (model-agreement.md). In the run above E1 rose to 9.52 V after CMP, so the handover took place, and the sweep's table gives each transistor run's firing point and charges beside the model's.
