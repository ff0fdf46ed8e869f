# stim_comp: forward bias on a power-up ramp

A deck run by hand at ff_hot ramped LVDD from 0 to 1.98 V and DX from 0 to 1.0 V in 10 us with EN low. With only stage1 preset, stage1 (a p+ drain of the pair) rose 0.34 V above the tail, which is the pair's well, at 3.5 us. Below the pfet threshold the preset pfet still leaks stage1 up, while the tail followed only through the pair's channel, which was off.

We added XTAIL_PRESET (W 4 um, L 0.5 um) and made the stage1 preset weaker (L 2 um), so the well leads. The same deck now reads 0.08 V at most.
