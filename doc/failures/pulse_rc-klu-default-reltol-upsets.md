# Registers upset in pulse_rc with KLU at the default reltol

We ran pulse_rc at tt three ways (commit 7bc7f19, extracted core, extracted kit cells, 8 cores shared with other
runs) and read each raw file with tools/register_edges.py:

| Run | Options | ngspice time (s) | register_moves | register_misses | q_err_pct (%) |
|---|---|---|---|---|---|
| `signoff sim signoff/stim.toml pulse_rc --corner tt` | gear, gmin 1e-10, reltol 1e-4 | 2,364 | 0 | 0 | 1.072 |
| copy of its run.sp, `.option klu` added | gear, gmin 1e-10, reltol 1e-4, klu | 1,599 | 0 | 0 | 1.072 |
| copy of its run.sp, `.option klu` added, reltol at its default | gear, gmin 1e-10, klu | 863 | 1 | 2 | 1.763 |

What we saw in the last run: the positive-edge register that follows STATE1 (n41) missed the rising CLK edge at
111.001 us with its D high for 500 ns, and the one that follows STATE0 (n40) missed the edge at 121.002 us in
the same way; each took its data one clock later. Phase 2 then started 1 us late, and phase 2 carried 110.52 nC
against 111.61 nC. The handover register (dfrtp_1, clocked by CMP through an and3_1, D tied high) rose between
184.0980 and 184.0993 us with its clock input below 90 uV and RESET_B high, while CMP was still at 45 to 190 mV;
its clock input crossed half the supply 1.2 ns after Q had.

Cause: a solver artifact, as in "Registers of the logic flipped on long time steps": no path in the cell moves Q
before its clock, and D had settled long before the missed edges. KLU alone does not upset: with reltol at 1e-4
it gave no unexplained move or missed edge, the same fire time (183.10 us) and the same charges to 0.01 nC as the
bench's own settings, in 32% less time. Its operating point differed in one way that no figure sees: the four
code registers, which clear only with RST_N low and every switch reported off (the ground switches report on at
rest), started high instead of low, and they load CODE, tied high, at the start of phase 1 anyway.

Fix: pulse_rc prints register_moves and register_misses, held to 0 at every corner, so a run with such an upset
fails its rows instead of giving a figure. The cause of the upsets, ngspice's retry of a rejected step from the
iterate that failed, and the bench's settings since are in "The handover register set by a rejected time step".
