* ----------------------------------------------------------------------------
* w_0p355_pfet.cdl  pfet far below the 0.42 um floor
* ----------------------------------------------------------------------------
* Refusal: pfet W below 0.42 um (0.355 um, also below the nfet floor)
.SUBCKT w_0p355_pfet A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.355 L=0.15
.ENDS
