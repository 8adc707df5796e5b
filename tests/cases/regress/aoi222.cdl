* ----------------------------------------------------------------------------
* aoi222.cdl  AND-OR-invert, Y = !(A1 A2 + B1 B2 + C1 C2)
* ----------------------------------------------------------------------------
.SUBCKT aoi222 A1 A2 B1 B2 C1 C2 VGND VNB VPB VPWR Y
MN0 Y A1 N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N1 B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN4 Y C1 N2 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN5 N2 C2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 P0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP1 P0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP2 P1 B1 P0 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP3 P1 B2 P0 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP4 Y C1 P1 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP5 Y C2 P1 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS
