Register edges case: the negative-edge register drives a node that the run did not save
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt logic CLK RST_N D EN LVDD GND Q1 Q2 Q3
XP CLK D RST_N GND GND LVDD LVDD Q1 sky130_fd_sc_hd__dfrtp_1
XN CLK D RST_N GND GND LVDD LVDD QX sky130_fd_sc_hd__dfrtn_1
XB EN GND GND LVDD LVDD G sky130_fd_sc_hd__buf_1
XL D G GND GND LVDD LVDD Q3 sky130_fd_sc_hd__dlxtp_1
.ends
XLOGIC clk rst d en lvdd 0 q1 q2 q3 logic
.end
