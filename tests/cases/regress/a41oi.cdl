* ----------------------------------------------------------------------------
* a41oi.cdl  AND-OR-invert, Y = !(A1 A2 A3 A4 + B1)
* ----------------------------------------------------------------------------
.SUBCKT a41oi A1 A2 A3 A4 B1 VGND VNB VPB VPWR Y
MN0 Y A1 N0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN1 N0 A2 N1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN2 N1 A3 N2 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN3 N2 A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 P0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 P0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 P0 A3 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 P0 A4 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 Y B1 P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS
