* ----------------------------------------------------------------------------
* one_rail_output.cdl  Output pulled up by one pfet and never pulled down
* ----------------------------------------------------------------------------
* Refusal: output with a channel path to VPWR only (Y)
.SUBCKT one_rail_output A VGND VNB VPB VPWR Y
MN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
