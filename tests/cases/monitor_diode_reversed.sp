Monitor case: the same well diode turned round, reverse-biased by 0.35 V
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XD1 w f sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=100
.end
