* ----------------------------------------------------------------------------
* gap_p_0p81.cdl  pfet of 0.81 um, one grid step inside a gap
* ----------------------------------------------------------------------------
* Refusal: W in a folding gap (pfet 0.81 um)
.SUBCKT gap_p_0p81 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.81 L=0.15
.ENDS
