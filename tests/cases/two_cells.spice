* two standard cells in the kit's port order, for the netlist writer's tests
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI
+ LO
.ends
