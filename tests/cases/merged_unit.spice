* merged netlist case: one unit merged from 40 fingers, one single device
.subckt core DX GND
X1 inner bias GND GND sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=40
X2 DX cascode inner GND sky130_fd_pr__nfet_01v8 ad=870 pd=6.174k as=118.9 ps=843.78
+ w=10 l=0.5 M=40
X3 small bias GND GND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C1 DX GND 1.5f
C2 DX inner 0.4f
.ends
