* ----------------------------------------------------------------------------
* supply_vpb_output.cdl  Inverter whose output net is the pfet body supply
* ----------------------------------------------------------------------------
* Refusal: VPB on a drain, as VPB and VNB may only be bodies
.SUBCKT supply_vpb_output A VGND VNB VPB VPWR
MN0 VPB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 VPB A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
