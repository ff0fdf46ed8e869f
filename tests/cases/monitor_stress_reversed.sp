Monitor case: the same devices listed in the other order, inside a subcircuit
.subckt pair drain gate source body
XPAIR drain gate source body sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
XP2 0 0 x x pair
XP1 f 0 w w pair
XN2 0 0 e 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XHV1 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XLV1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
