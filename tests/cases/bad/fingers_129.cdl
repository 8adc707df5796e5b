* ----------------------------------------------------------------------------
* fingers_129.cdl  Inverter of 129 fingers, one past the limit
* ----------------------------------------------------------------------------
* Refusal: more than 128 fingers in the cell (1 nfet finger, 128 pfet fingers)
.SUBCKT fingers_129 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=103.04 L=0.15
.ENDS
