# stim_highside: edge kicks on floating nodes

Seen in highside_tran at ss_cold and tt, third cut: VHL to SENSE reached 5.37 V, SENSE rising 0.35 V above HVDD for about 0.5 ns, and SETD and RSTD fell to -0.51 V and -0.38 V for about 2 ns.

Cause: each of these nodes floats at the moment an LVDD edge reaches a gate next to it. EN rising kicks SENSE through the 10 um clamp's gate-drain capacitance, and the H and HB edges kick SETD and RSTD through the 8 um pull-downs once their latch side already sits at VHL.

Fix: 32 fF MIM from SENSE to HVDD and 40 fF MIM from each of SETD and RSTD to ground. The largest forward bias in switching is now 0.18 V and the largest gate-source 5.19 V (tt).
