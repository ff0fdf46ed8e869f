# Polarity lost, or unknown, at reset

The first logic reset the registers for polarity and code with RST_N, like every other register. A reset in
the middle of a pulse then forgot which electrode was the active one, and the exit sequence grounded the
wrong side first. Holding them with no reset at all left G0 and G1 unknown after a reset at power-up in
Icarus, because the grounding order depends on the polarity and the ground-switch sense depends on the gate.

Fix: polarity and code clear only while RST_N is low and all four switch senses (ON0, ON1, GON0, GON1)
report off, which is the state at power-up. During any pulse at least one of them reports on, so a reset
there keeps the polarity. An Icarus run of the RTL with a stub of the switches showed known outputs after
the power-up reset.
