* ----------------------------------------------------------------------------
* nand4.cdl  Four-input NAND
* ----------------------------------------------------------------------------
.SUBCKT nand4 A B C D VGND VNB VPB VPWR Y
MN0 Y A N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 N1 C N2 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
