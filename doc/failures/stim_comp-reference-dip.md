# Comparator reference pulled below ground at enable

pulse_rc at tt held 2.36 V across the drain and source of the comparator's reference PMOS (XREF) for 9 ns at the
start of phase 1, against the 1.98 V rating.

Cause: IBC falls from LVDD to about 0.6 V within nanoseconds when the DAC enables its bias, and XREF's gate
capacitance pulled its drain, the 51 kOhm reference node, 0.56 V below ground.

Fix: 1 pF of cap_mim_m3_1 from the reference node to ground. The reference then settles in about 50 ns, long
before the comparator is armed in phase 2.
