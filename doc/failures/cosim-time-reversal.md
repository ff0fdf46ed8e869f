# Event-driven logic: time reversal and a wrong start

## What we saw

The first exits run with the logic in Icarus (`signoff sim signoff/stim.toml exits --corner tt --at way=2 --at pol=0`, working tree) stopped at 20 ps with "timestep too small" at a body node of the core. With the kit's UNIT_DELAY of 0.3 ns on the flip-flops, the second stopped at 1.5 us after "XSPICE time is behind vtime" and "time reversal (3e-10->2.924e-10) in Icarus Shim VPI". The third, with the logic in zero time, ran into phase 1 with SWG1 open at rest and stopped at 2.03 us.

## Cause

- ngspice's Icarus interface does not run the logic at the operating point: every output starts low, and the logic's real rest levels (G0, G1 and T_G high) arrive at the first time step with a negative delay ("output scheduled with impossible delay").
- An output that Icarus schedules after its cause (a flip-flop with UNIT_DELAY) is found only once ngspice has stepped past it. d_cosim then cuts the analog step back to that time, and where the shorter step fails as well ngspice asks for a time that Icarus has already passed.
- The rest levels first came from the netlist with every input low, so G1 waited for GON0, which the probe held low.

## Fix

The logic runs in zero time (UNIT_DELAY empty) and the d_cosim device carries the logic's 300 ps, so every output is scheduled ahead of the analog time. tools/cosim_netlist.py reads the rest levels in Icarus with each gate sense following its switch's gate and returns the outputs that are high at rest through an inverting bridge, so the operating point sees the logic at rest.
