* ----------------------------------------------------------------------------
* inv_fold4.cdl  Inverter of four fingers below the strip's height
* ----------------------------------------------------------------------------
.SUBCKT inv_fold4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.80 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.90 L=0.15
.ENDS
