# TL below -0.3 V at the start of phase 1

What we saw: with TL among the terminals of the exits bench, way 10 (a balanced pulse from a discharged electrode,
saved from 1 us) misses exit_low at tt for both polarities: e_low_v -0.407 V, set by TL at 1.5027 us, as the logic
takes phase 1. TL stays below -0.3 V for 0.22 ns and below -0.2 V for 0.44 ns, and is back within 0.1 V of ground
1.4 ns after the edge. The exit itself dips E_R to -0.22 V (POL 0) and -0.23 V (POL 1) for 0.2 ns, and the channel's junctions
at 0.19 to 0.20 V held for 1 ns, within their limits (`signoff sim signoff/stim.toml exits --corner tt --at pol=0
--at way=10`, and pol=1; working tree on branch repairs, extracted core, schematic dummy).

Cause: T_G's gate falls from VHL to ground in about 0.5 ns as the logic opens T_G at the start of phase 1. The
channel charge and the gate-drain overlap of the 10 um switch go onto TL and PLATE, which move together through the
20 pF between them and which only their parasitic capacitance holds. The 20 kOhm to E1 brings them back within
about 2 ns. The same spike was noted at ss_hot in the dummy's own bench (tl_min_v), where only the held value was
judged.

Fix: T_G's gate is driven through 100 kOhm of res_high_po (w 0.35 um, l 105 um), which spreads the fall over a few
nanoseconds, so the 20 kOhm to E1 carries the injected charge away as it comes. Way 10 then gives e_low_v -0.208 V
(POL 0) and -0.211 V (POL 1) at tt, set by E_R at the exit and no longer by TL (`signoff sim signoff/stim.toml exits
--corner tt --at way=10 --at pol=P`, working tree, logic event-driven). T_G closes a few nanoseconds later too, which
no sequence needs faster: the test closes it with SWG1 after 16 counts, and a pulse's rest grounds TL long before E1
falls.
