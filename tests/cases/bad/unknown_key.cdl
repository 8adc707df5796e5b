* ----------------------------------------------------------------------------
* unknown_key.cdl  Device card with an unknown key
* ----------------------------------------------------------------------------
* Refusal: syntax error (unknown key)
.SUBCKT unknown_key A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 AD=0.1
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
