* ----------------------------------------------------------------------------
* floating_gate.cdl  Internal net that reaches only gates
* ----------------------------------------------------------------------------
* Refusal: net with no driving device (N1)
.SUBCKT floating_gate A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 Y N1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP1 Y N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
