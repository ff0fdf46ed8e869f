# stim_comp: slow first stage on the 34 mV/us ramp

After the mismatch fixes, comp_tran read delay_ramp_ns from 92 to 100 (ss_cold the slowest) against 100 ns.

On a slow ramp the first stage's output lags by its own time constant, whatever its gain. An AC run at the trip showed a 1.9 MHz pole at stage1 (84 ns), set by about 36 fF on roughly 2.3 MOhm. Part of the 36 fF was the Miller capacitance of a large second-stage device.

We shrank the second-stage nfet to W 0.42 um, L 1.9 um, cascoded it with an nfet gated at LVDD, shortened the pair's drain (W 12 um, L 2 um), and added XDAMP, a 10 um long nfet between stage1 and the mirror's diode, which carries no current at balance. comp_tran now reads 55 to 69 ns.
