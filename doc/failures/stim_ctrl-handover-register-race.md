# Handover register missed the comparator on a resistive load

With the handover register clocked by fire_set (CMP and armed) and its D input tied to armed, pulse_r gave 100%
full-scale error at every corner: no current flowed in phase 2.

Cause: on a resistive load CMP is already high in the interphase, so fire_set rises together with armed when
phase 2 is sampled. D and the clock then rose at the same instant in the kit-cell flip-flop, which took the old
D. In the RTL the same code passed in Icarus, where armed settles before the edge is seen.

Fix: D is a constant high from a tie cell; the register clears only through its asynchronous reset,
fire_clear. The gate netlist writer now takes the output pins of each cell from the Liberty file, so the tie
cell's unused LO output stays open instead of failing the netlist. pulse_r then gave 0.25% at tt.

The first version used a flip-flop with asynchronous set and reset (sky130_fd_sc_hd__dfbbp_1). Its internal
node between two series PMOS drifted to -3 V in ngspice at ff_hot, which no coupling in the cell can explain.
That version was replaced for the same reason as above.
