# stim_comp: output pfet leakage at ff_hot

With EN low, comp_block at ff_hot read 53.7 nA from LVDD (0.44 nA at tt). Almost all of it was the output inverter's pfet, W 2 um and L 0.15 um, held off at Vgs 0: the short pfet_01v8 leaks about 27 nA per um at ff and 70 C.

We drew every logic pfet at L 0.5 um. The disabled current is now 0.02 nA at tt and 0.09 nA at ff_hot.
