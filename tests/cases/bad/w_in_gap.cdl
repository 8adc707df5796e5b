* ----------------------------------------------------------------------------
* w_in_gap.cdl  Device width inside a folding gap
* ----------------------------------------------------------------------------
* Refusal: W in a folding gap (nfet 1.1 um)
.SUBCKT w_in_gap A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.10 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
