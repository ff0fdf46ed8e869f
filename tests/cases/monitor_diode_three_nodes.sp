Monitor case: a diode given three nodes
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XD1 f w x sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100
.end
