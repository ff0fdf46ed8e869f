Register edges case: logic with no register
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
XI clk 0 0 lvdd lvdd q1 sky130_fd_sc_hd__inv_1
.end
