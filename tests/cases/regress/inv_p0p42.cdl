* ----------------------------------------------------------------------------
* inv_p0p42.cdl  Inverter with a pfet at the 0.42 um floor
* ----------------------------------------------------------------------------
.SUBCKT inv_p0p42 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
