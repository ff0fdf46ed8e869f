Monitor case: the diode element turned round
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
DW1 w f sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=600 pj=100
.end
