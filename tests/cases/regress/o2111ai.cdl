* ----------------------------------------------------------------------------
* o2111ai.cdl  OR-AND-invert, Y = !((A1 + A2) B1 C1 D1)
* ----------------------------------------------------------------------------
.SUBCKT o2111ai A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y
MN0 Y D1 N0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN1 N0 C1 N1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN2 N1 B1 N2 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN3 N2 A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN4 N2 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 P0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Y A2 P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 Y D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS
