* ----------------------------------------------------------------------------
* a31oi.cdl  AND-OR-invert, Y = !(A1 A2 A3 + B1)
* ----------------------------------------------------------------------------
.SUBCKT a31oi A1 A2 A3 B1 VGND VNB VPB VPWR Y
MN0 Y A1 N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 A2 N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 N1 A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 P0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 P0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 P0 A3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 Y B1 P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
