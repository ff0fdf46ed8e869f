# stim_dac: too much capacitance on GATE

With 2 pF on GATE, dac_tran settled in 0.63 us at ss_cold but in 1.08 us at tt, 1.03 us at ss_hot and 1.07 us at ff_hot (limit 1). The current came up 6% low and crept up.

GATE starts at LVDD and falls slowly to its bias (1.39 V at tt) through the replica, so the cascode line stays up to 0.25 V above its bias for several hundred ns. The reference's cascode has its drain at BIAS (0.52 to 0.61 V), so it goes into triode while the units' cascodes, with DX at 0.7 V, do not. The reference's mirror device then sees a larger drain voltage than the units' and carries 15 uA at a lower BIAS.

0.4 pF on GATE: settle_us 0.63 to 0.74 over the four corners with no overshoot.
