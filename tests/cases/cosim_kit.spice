* behavioural stand-ins with the kit's pin order
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
bout X VGND v={v(VPWR, VGND) * (v(A, VGND) > v(VPWR, VGND) / 2 ? 1 : 0)}
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
bout Y VGND v={v(VPWR, VGND) * (v(A, VGND) > v(VPWR, VGND) / 2 ? 0 : 1)}
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
bout Y VGND v={v(VPWR, VGND) * (v(A, VGND) > v(VPWR, VGND) / 2 && v(B, VGND) > v(VPWR, VGND) / 2 ? 0 : 1)}
.ends
