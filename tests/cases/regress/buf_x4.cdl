* ----------------------------------------------------------------------------
* buf_x4.cdl  Buffer with a four-finger output stage
* ----------------------------------------------------------------------------
.SUBCKT buf_x4 A VGND VNB VPB VPWR X
MN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 X AN VGND VNB sky130_fd_pr__nfet_01v8 W=2.00 L=0.15
MP1 X AN VPWR VPB sky130_fd_pr__pfet_01v8 W=3.20 L=0.15
.ENDS
