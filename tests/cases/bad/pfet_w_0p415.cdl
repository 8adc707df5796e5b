* ----------------------------------------------------------------------------
* pfet_w_0p415.cdl  pfet one grid step below 0.42 um
* ----------------------------------------------------------------------------
* Refusal: pfet W below 0.42 um (0.415 um)
.SUBCKT pfet_w_0p415 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.415 L=0.15
.ENDS
