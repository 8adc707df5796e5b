* ----------------------------------------------------------------------------
* inv_fold_n.cdl  Inverter with its nfet in two fingers
* ----------------------------------------------------------------------------
.SUBCKT inv_fold_n A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
