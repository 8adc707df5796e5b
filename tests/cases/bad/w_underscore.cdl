* ----------------------------------------------------------------------------
* w_underscore.cdl  Width with a digit separator, taken by Python only
* ----------------------------------------------------------------------------
* Refusal: syntax error (W=0.5_1 is not a decimal number)
.SUBCKT w_underscore A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.5_1 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
