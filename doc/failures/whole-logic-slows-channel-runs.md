# The whole logic made every channel run two and a half times slower

## What we saw

With the production-test sequencer added, the logic grew from 67 to about 195 kit cells, each simulated from the kit's extracted layout. pulse_r at tt took 510 s of ngspice against 207 s before, and the 46 us pulse of the model bench took about 14 minutes. pulse_rc at ff_hot would have passed its 60-minute limit.

KLU (`.option klu`) halved pulse_r to 272 s, but it changed the outcome of the latch-fragile runs: on the model's scaled pulse at tt with steps of up to 50 ns, the handover register set with no comparator edge, while the same run without KLU, or with KLU and 20 ns steps, handed over at 0.145 V.

## Cause

Every channel run carries the test sequencer's cells in its matrix, although TEST, TCLK and SCAN_EN are held low in every pulse bench and the sequencer sits in reset throughout.

## Fix

- The pulse benches (pulse_rc, pulse_r, exits, reset and the model's transistor pulse) simulate the logic synthesised with TEST, TCLK and SCAN_EN tied low: 68 cells, the Makefile's build/logic/stim_logic_pulse.spice. The Makefile proves it sequentially equivalent to the whole netlist under the same ties (flow/pulse_equivalence.tcl, 85 points) and stops if the proof is incomplete. The flow bench proves the whole netlist equivalent to the routed one.
- The idle bench and the production test simulate the whole netlist, so idle current counts the sequencer's leakage.
- KLU is used only in the production test's deck, which also holds reltol to 1e-4 (testmode_channel-flops-at-tt.md).
- pulse_r at tt with the tied netlist: 210 s of ngspice, full_scale 0.251%.

## Second failure on the way

The first tied netlist left T_D unconnected: T_D and SCAN_OUT were both constant low and shared one net, and tools/gate_netlist.py named the net once, after SCAN_OUT, leaving the port T_D floating. ngspice reported a singular matrix at xchan.t_d. The synthesis now splits the ports so that each constant output has a tie cell of its own, and gate_netlist.py fails on ports that share a net (tests/test_gate_netlist.py).
