# stim_comp: threshold mismatch from the reference mirror

With undegenerated mirrors (IBC diode W 16 um, L 1 um; reference leg W 8 um, L 1 um) comp_block at tt with 30 mismatch samples gave a threshold sigma of 6.3 mV, so 19 mV at 3 sigma against about 14 mV of room left by the corners.

Separate runs of the parts showed the cause: the reference current's ratio to IBC had a sigma of 3.7% (4.8 mV of threshold), ahead of the input pair (2.7 mV) and the load (about 1.5 mV). The mirror runs near weak inversion, where its gm/I of about 11 per volt turns each mV of threshold mismatch into about 1% of current.

We made all mirror legs L 1.5 um at one current density and degenerated each with 0.1 V of res_high_po. The final design reads a sigma of 3.06 mV (comp_block, tt, 30 samples).
