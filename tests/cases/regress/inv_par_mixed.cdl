* ----------------------------------------------------------------------------
* inv_par_mixed.cdl  Inverter with parallel nfets of unequal widths
* ----------------------------------------------------------------------------
.SUBCKT inv_par_mixed A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
