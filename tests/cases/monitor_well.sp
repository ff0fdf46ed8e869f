Monitor case: a well below the substrate
XP2 0 0 x x sky130_fd_pr__pfet_01v8 w=1 l=0.15
.end
