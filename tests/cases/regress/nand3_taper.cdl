* ----------------------------------------------------------------------------
* nand3_taper.cdl  Three-input NAND with tapered device widths
* ----------------------------------------------------------------------------
.SUBCKT nand3_taper A B C VGND VNB VPB VPWR Y
MN0 Y A N0 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN1 N0 B N1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 N1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS
