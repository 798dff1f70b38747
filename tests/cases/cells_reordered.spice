* The same cells with their pins in another order, split over a continuation
* line: the instance lines must follow whatever order this file gives.
.subckt sky130_fd_sc_hd__inv_1 Y VPWR
+ A VGND VNB VPB
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 Q VPWR VPB VNB VGND RESET_B D CLK
.ends
.subckt sky130_fd_sc_hd__conb_1 LO HI VPWR VPB VNB VGND
.ends
