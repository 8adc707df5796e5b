* ----------------------------------------------------------------------------
* inv_m2.cdl  Inverter, both devices given m=2
* ----------------------------------------------------------------------------
.SUBCKT inv_m2 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 m=2
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15 m=2
.ENDS
