Monitor case: the PMOS junctions alone, drain above its well
XP1 f 0 w w sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 0 0 x x sky130_fd_pr__pfet_01v8 w=1 l=0.15
.end
