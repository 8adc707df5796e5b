* ----------------------------------------------------------------------------
* supply_vpwr_output.cdl  Inverter whose output net is VPWR
* ----------------------------------------------------------------------------
* Refusal: an nfet channel from VPWR to VGND, which would make VPWR an output
.SUBCKT supply_vpwr_output A VGND VNB VPB VPWR
MP0 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN0 VPWR A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
.ENDS
