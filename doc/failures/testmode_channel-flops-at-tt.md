# testmode_channel: the test logic never started at tt

The first testmode_channel runs at tt (`signoff sim signoff/stim.toml testmode_channel --corner tt`, steps of at
most 10 ns, and the same netlist run directly in ngspice with steps of at most 50 ns) left TL and E1 at ground
for the whole 11.5 us: count 0, fired 0, and no DAC edge for fire_us. The same netlist ran the test at ss_hot.

Cause: the extracted flip-flops of the test logic (sky130_fd_sc_hd__dfrtp_1, capacitance only) lost their state on
the 20 MHz TCLK edges at the default tolerance. In a run that saved the logic's nets, bit 1 of the settling counter
followed its D input while TCLK was low and bit 0 captured nothing, so the 64-count settle never ended. With steps
of at most 1 ns, run_n itself never rose. The channel's own pulse benches clock the logic at 1 MHz and have not
shown this.

Fix: the deck holds reltol to 1e-4. The first 0.9 us at tt then released run_n at 602 ns and counted the settle
(bit 0 toggling on each rising edge from 752 ns). The whole deck has not been run with it yet.
