* merged netlist case: a multiplier that is no whole count
.subckt core DX GND
X1 inner bias GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=2.5
.ends
