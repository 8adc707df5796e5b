* ----------------------------------------------------------------------------
* gap_n_0p515.cdl  nfet of 0.515 um, one grid step inside a gap
* ----------------------------------------------------------------------------
* Refusal: W in a folding gap (nfet 0.515 um)
.SUBCKT gap_n_0p515 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.515 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
