# stim_dac: soft knee with 50 um units

The first cut had units of 50 um (mirror device L 0.5 um, cascode L 0.25 um) with the cascode node X at 0.15 to 0.18 V. dac_block gave knee_pct 3.75 at tt and 5.1 at ss_hot (limit 2 at ss_hot), and rout_pct 1.69 at tt (limit 1).

At 75 uA these devices sit in moderate inversion, so the mirror device needs X well above 0.1 V and the cascode needs its own 0.1 V on top. The kit's nfet_01v8 also has a steep output slope in weak inversion: one device alone loses 4 to 6% between 0.6 and 0.3 V of drain at L 0.5 um, and the short cascode passed DX to X through DIBL.

Both devices 400 um wide at L 0.5 um, near weak inversion, with X held at 0.12 to 0.13 V by the replica bias. dac_block now gives knee_pct 1.65 at ss_hot and rout_pct 0.75 at tt.
