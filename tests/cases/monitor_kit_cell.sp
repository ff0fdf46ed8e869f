Monitor case: the worst stress sits inside a kit cell
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
XCELL b 0 0 0 0 a sky130_fd_sc_hd__inv_1
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN2 0 0 e 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
