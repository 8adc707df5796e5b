* ----------------------------------------------------------------------------
* devices_65.cdl  Inverter of 65 devices after m, one past the limit
* ----------------------------------------------------------------------------
* Refusal: more than 64 devices in the cell
.SUBCKT devices_65 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 m=32
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15 m=33
.ENDS
