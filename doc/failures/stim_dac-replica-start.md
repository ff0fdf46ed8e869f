# stim_dac: replica bias collapses at enable

dac_tran at ss_cold, with the follower in place: settle_us 0.76 and a peak 11% above final. In an earlier variant the replica's ground switch (XMS, 2 um, gate on BIAS) could not pass the replica current at ss_cold, the cascode line stuck at 1.3 V and the current drifted for microseconds.

The replica current is a copy of BIAS, which needs about 0.45 us to charge from IREF. Before that, GATE had no current to hold it: the bit lines' charge sharing coupled it down through the follower's Cgs, and the replica stack discharged it once XMS opened. The cascode line sagged to 0.59 V and the reference overshot as above.

GATE is precharged to LVDD while disabled (XPG), XMS is 20 um wide and takes its gate from BIAS so that the replica draws no current before the reference can feed it, and 0.4 pF on GATE (XCG) rides through the bit lines' charge sharing. The first peak is gone and settle_us is 0.63 at ss_cold.
