# stim_highside: gate sense never reported on at ss_cold

Seen in highside_tran at ss_cold, second cut: ON stayed low with the switch on, so the on_rise and on_fall measurements found nothing.

Cause: the sense PMOS charged an LVDD node through a 5 V NMOS clamp with its gate at LVDD. That node can rise only to LVDD minus the clamp threshold, 0.56 V at ss_cold with LVDD 1.8 V and less at 1.62 V, which is below the threshold of the 1.8 V inverter it drove.

Fix: detect current instead of voltage. The clamp now feeds a 1:3 NMOS mirror whose output fights a PMOS reference, so the comparator node swings rail to rail. The clamp gate became EN, low once ON is latched high with H high, so the switch draws no static current in either state. HOLD, H with its fall stretched by 8 to 12 ns, keeps ON high while the re-enabled sense catches up with the gate.
