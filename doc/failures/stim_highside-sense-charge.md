# stim_highside: sense drain driven beyond the rails

Seen in highside_tran at tt, third cut: vgs_max_v 17.2 V and vds_max_v 22.2 V on the switching case. The sense PMOS drain swung to -12.6 V while the gate fell.

Cause: the sense PMOS was one device with L 12 um. In the kit model its channel charge is partitioned onto a drain that floats in the off state, and a bare test showed the swing growing with L (4.97 V minimum at L 2 um, -4 V at L 8 um, -27 V at L 20 um). Four L 2 um devices in series instead pushed their inner nodes 0.93 V above HVDD at turn-off (fwd_max_v 0.94 V), because nothing drains them.

Fix: one L 8 um device with a 32 fF MIM capacitor from its drain (SENSE) to HVDD. SENSE then stays between 5.46 V and HVDD - 0.15 V over a full switching cycle in a bare test, and the block's largest forward bias in switching is 0.18 V.
