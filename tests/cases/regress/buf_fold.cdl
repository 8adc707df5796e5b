* ----------------------------------------------------------------------------
* buf_fold.cdl  Buffer with a folded output stage
* ----------------------------------------------------------------------------
.SUBCKT buf_fold A VGND VNB VPB VPWR X
MN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MN1 X AN VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
MP1 X AN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.60 L=0.15
.ENDS
