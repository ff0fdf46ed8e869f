# stim_dac: cascode line too slow with a diode bias

With the cascode gates fed from one diode at 1.9 uA and the bits switching the mirror gates, dac_tran at ss_cold settled in 1.25 us with a first peak of 2.2 mA, twice full scale.

The 16 cascode gates hold some 25 pF, and a diode at a few uA charges them only slowly. When the mirror devices turned on, the falling X nodes pulled the cascode line down through Cgs to 0.49 V, well under its bias. The reference's own cascode then starved, BIAS overshot, and the output followed it once the line recovered. Switching the mirror gates also dumped the bit lines' charge onto BIAS at every bit edge.

The cascode line is now driven by a copy of a replica stack (follower XF and diode XMD), which both pushes and pulls. The mirror gates stay on BIAS while enabled and the bits switch the cascode gates instead.
