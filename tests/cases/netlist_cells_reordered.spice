* The same cells with their ports in another order
.subckt sky130_fd_sc_hd__inv_1 Y VPWR VPB VNB VGND A
.ends
.subckt sky130_fd_sc_hd__nand2_1 VPWR VGND B A VNB VPB Y
.ends
.subckt sky130_fd_sc_hd__conb_1 LO HI VPWR VPB VNB VGND
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 Q VPWR VPB VNB VGND RESET_B D CLK_N
.ends
