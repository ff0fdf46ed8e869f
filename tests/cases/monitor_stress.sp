Monitor case: one stress of each kind, each of known size
XLV1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XN2 0 0 e 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 f 0 w w sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 0 0 x x sky130_fd_pr__pfet_01v8 w=1 l=0.15
.end
