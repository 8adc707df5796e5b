* ----------------------------------------------------------------------------
* w_below_min.cdl  Device narrower than 0.36 um
* ----------------------------------------------------------------------------
* Refusal: W below 0.36 um
.SUBCKT w_below_min A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.30 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
