* ----------------------------------------------------------------------------
* syntax_error.cdl  Unknown card in the cell
* ----------------------------------------------------------------------------
* Refusal: syntax error (unknown card .OPTION)
.SUBCKT syntax_error A VGND VNB VPB VPWR Y
.OPTION scale=1
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
