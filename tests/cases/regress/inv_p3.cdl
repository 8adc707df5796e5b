* ----------------------------------------------------------------------------
* inv_p3.cdl  Inverter with both devices in three fingers
* ----------------------------------------------------------------------------
.SUBCKT inv_p3 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.50 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15
.ENDS
