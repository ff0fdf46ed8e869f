* merged netlist case: devices with no subcircuit around them
X1 inner bias GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=40
