* ----------------------------------------------------------------------------
* name_65.cdl  Cell name of 65 characters, one past the limit
* ----------------------------------------------------------------------------
* Refusal: cell name longer than 64 characters
.SUBCKT cell_000000000000000000000000000000000000000000000000000000000000 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
