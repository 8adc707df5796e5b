* ----------------------------------------------------------------------------
* oai21.cdl  OR-AND-invert, Y = !((A1 + A2) B1)
* ----------------------------------------------------------------------------
.SUBCKT oai21 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 N0 A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 Y B1 N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A1 P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 P0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
