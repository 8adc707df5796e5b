* ----------------------------------------------------------------------------
* two_tops.cdl  Two subcircuits that no other instantiates
* ----------------------------------------------------------------------------
* Refusal: no single top subcircuit (inv_a and inv_b, no --cell)
.SUBCKT inv_a A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
.SUBCKT inv_b A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
