Monitor case: a device on a node that the run did not save
XLV1 a nowhere 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
