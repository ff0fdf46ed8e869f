# stim_comp: tail starved by the pfet threshold

The first cut used pfet_01v8 mirrors of W 4 um, L 2 um and an input pair with its bodies at LVDD. In comp_block at tt the tail sat at 1.71 V, 0.09 V below LVDD, and the falling trip came out 12 mV above the reference.

The kit's pfet_01v8 has a threshold near 1.0 V for L of 1 um and more (0.63 to 0.69 V only at L 0.15 um). IBC fell to 0.54 V at tt, and the pair's source had to sit at the reference plus a Vsg of about 1.1 V plus body effect, which left the tail pfet in triode.

We moved the mirrors to W/L of 16 near weak inversion and tied the pair's bodies to the tail. At the trip at ss_cold the pair's source now sits at 1.33 V, which leaves the tail pfet about 0.2 V, twice its Vdsat.
