* ----------------------------------------------------------------------------
* l_0p16.cdl  Device length just past 0.15 um
* ----------------------------------------------------------------------------
* Refusal: L other than 0.15 um (0.16 um)
.SUBCKT l_0p16 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.16
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
