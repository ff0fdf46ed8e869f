# testmode_channel ran out of time

The first testmode_channel run at tt had not finished after signoff's 30 minutes.

Cause: the run is 11.5 to 14 us long with TCLK at 20 MHz, so it holds 460 to 560 edges of the extracted kit-cell
logic, each of which takes a few dozen points. The largest step hardly matters: the same netlist advanced
0.25 us of simulated time a minute with steps of at most 10 ns and 0.28 us a minute with 50 ns.

Fix: the deck's largest step is 50 ns, one TCLK period, and the bench that wraps it needs 60 minutes or more a
corner. The ss_hot run took 31 minutes for 11.5 us at the default tolerance; the deck now runs 14 us with reltol
1e-4, which has not been timed.
