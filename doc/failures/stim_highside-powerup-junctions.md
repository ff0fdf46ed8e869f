# stim_highside: junctions forward-biased on supply ramps

Seen in startup_highside, with every supply ramped over 10 us and VHL following HVDD: in order 1 (LVDD first, then HVDD and VHL) SENSEC, the drain of the sense cascode XSNC, sits 0.379 V above its n-well at tt and 0.432 V at ss_cold for several microseconds while HVDD is still at ground. In order 2 (HVDD and VHL first, then LVDD) EN sits 0.281 V (tt) and 0.401 V (ss_cold) above the unpowered LVDD well of XENP1. Only orders 0 and 5, with all three supplies ramping together, stay under 0.3 V at every corner (0.184 V at worst, ss_cold).

Cause: in order 1 the LVDD ramp drives about 1 nA into SENSED and SENSEC through the gate of the clamp XCLP (W 10 um, its gate EN follows LVDD) and the drain of XMM. The diode XMD carries that current only at 0.3 to 0.43 V, and SENSEC rests on the n-well of XSNC, which is at ground. In order 2 SENSEC follows HVDD up through XSNC while XCLP is off, and XCLP's overlap capacitance lifts EN, which floats with LVDD at ground.

Tried: a pull-down on SENSED (two nfet_01v8 W 1 um, L 1 um in series, gated by HB and ONB) with 100 fF MIM on SENSED, and 100 fF MIM on EN. Orders 1 to 4 then stayed under 0.25 V at every corner. In the switching case of highside_tran at tt, though, the monitor found the stack's middle node 0.41 V below ground when H rose, SENSE 0.40 to 0.45 V above HVDD, and 2.10 V across XMM. A single nfet_01v8 W 0.42 um, L 20 um gated by HB, with the SENSED capacitor and without the EN one, still held 2.09 V across XMM, and without the SENSED capacitor 2.38 V. The sense node's charge balance on switching is tighter than the change allowed. We reverted to the unchanged block.

Result: the block stays as it was, and the supply rule is that LVDD, HVDD and VHL ramp together with VHL following HVDD. The rows startup_highside, startup_highside_report, startup_highside_vgs and startup_highside_junction run orders 0 and 5, and the other orders stay listed in the block note with their figures.

Also seen: the unchanged block, in the switching case of highside_tran at tt, holds 2.01 V for 1 ns or more across XLP2 (drain to source) of the ON latch, above the 1.98 V rating. highside_tran computes instantaneous peaks only, so no row catches it. Not yet traced.
