# stim_highside: latch came up on

Seen in highside_tran at tt, first cut: with HVDD ramping before VHL and LVDD, both switch gates stayed at ground and 8.6 mA flowed into each 1 kOhm load (pu_gate_min_v -9.5 V, pu_leak_ua 8592).

Cause: the gate of the driver PMOS couples latch node B up with HVDD, while node A had nothing tying it to HVDD. The latch therefore resolved with B high, which is the on state. Making the latch PMOS and NMOS twice as strong on the off side did not help, because the ramp is capacitive long before the devices conduct.

Fix: a 75 fF PMOS capacitor (W 5 um, L 5 um) from A to HVDD and the driver PMOS cut from 4 to 2 um. All six ramp orders then keep both gates within 0.2 mV of HVDD once HVDD passes 3 V, at every corner.
