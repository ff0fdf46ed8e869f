# stim_highside: idle current from switch GIDL

Seen in highside_block at tt, first cut: 335 nA idle with both switches off and the electrodes grounded, against 30 nA.

Cause: the off switch (W 40 um, L 0.5 um) holds 9.5 V from gate to drain. The kit model gives the pfet_g5v0d10v5 about 1.5 nA/um of gate-induced drain leakage there, independent of L, plus about 2.5 nA/um of short-channel leakage at L 0.5 um. A single device big enough for 220 Ohm cannot meet the idle budget.

Fix: a second PMOS in series with its gate held at VHL. With the switch off the middle node settles near VHL + 1 V, so neither device sees more than about 5 V from gate to drain. Idle fell to 3.2 nA at tt. Both devices are 60 um wide to keep the pair at 186 Ohm at ss_hot.
