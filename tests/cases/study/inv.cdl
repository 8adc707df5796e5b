* ----------------------------------------------------------------------------
* inv.cdl  Inverter for the routing study's tests
* ----------------------------------------------------------------------------
.SUBCKT inv A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
