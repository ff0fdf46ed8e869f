# stim_dac: cascode node set too low

Lowering the cascode bias so that X sat at 0.03 to 0.06 V, to leave the cascode more of the 0.15 V, made the knee worse: 8.5 to 12% at ss_hot in dac_block sweeps of the first-cut units, with rout_pct up to 17.

With X below about 3 kT/q the mirror device is in triode. Its current then follows X, and X follows DX through the cascode, so the stack degenerates into one resistor-like device.

X is set near 4 kT/q at 70 C (0.12 to 0.13 V) through the replica's current density, and the knee is bought with width instead.
