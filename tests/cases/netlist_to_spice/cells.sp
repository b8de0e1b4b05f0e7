* ==============================================================================
* cells.sp : made-up cell library for the netlist converter tests
* ==============================================================================

.subckt testcell_inv A VGND VNB VPB VPWR Y
.ends

.subckt testcell_dff CLK D RESET_B VGND VNB VPB VPWR
+ Q Q_N
.ends

.subckt testcell_tie VGND VNB VPB VPWR HI LO
.ends
