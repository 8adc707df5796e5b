* ----------------------------------------------------------------------------
* wrong_body.cdl  nfet body on VGND
* ----------------------------------------------------------------------------
* Refusal: body terminal that is not VNB
.SUBCKT wrong_body A VGND VNB VPB VPWR Y
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
