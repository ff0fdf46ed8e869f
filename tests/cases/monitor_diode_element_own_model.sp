Monitor case: a diode element on a model that is not the kit's
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
DW1 f w own_junction area=600 pj=100
.end
