Monitor case: the same well diode as a diode element with the kit's model
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
DW1 f w sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=600 pj=100
.end
