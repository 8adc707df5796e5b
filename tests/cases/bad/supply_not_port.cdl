* ----------------------------------------------------------------------------
* supply_not_port.cdl  Supply net missing from the port list
* ----------------------------------------------------------------------------
* Refusal: port list that does not match the nets (VPB used, not a port)
.SUBCKT supply_not_port A VGND VNB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
