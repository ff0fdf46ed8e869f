Monitor case: an instance of a subcircuit that is not defined
XLV1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XODD a b missing_cell
.end
