* ----------------------------------------------------------------------------
* net_clash.cdl  Net named like a net inside an instance
* ----------------------------------------------------------------------------
* Refusal: two nets joined by flattening (XI0_MID)
.SUBCKT net_clash A VGND VNB VPB VPWR Y
MN0 XI0_MID A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 XI0_MID A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
XI0 XI0_MID Y VGND VNB VPB VPWR twostage
.ENDS
.SUBCKT twostage IN OUT VGND VNB VPB VPWR
MN0 MID IN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 MID IN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 OUT MID VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP1 OUT MID VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
