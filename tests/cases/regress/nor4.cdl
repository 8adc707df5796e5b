* ----------------------------------------------------------------------------
* nor4.cdl  Four-input NOR with a folded pfet stack
* ----------------------------------------------------------------------------
.SUBCKT nor4 A B C D VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 Y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A P0 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP1 P0 B P1 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP2 P1 C P2 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP3 P2 D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS
