* ----------------------------------------------------------------------------
* nand3b.cdl  Three-input NAND with an inverted input
* ----------------------------------------------------------------------------
* Y = !(!A_N & B & C). The NAND's 0.84 um nfets and 1.0 um pfets fold into
* two fingers each.
.SUBCKT nand3b A_N B C VGND VNB VPB VPWR Y

* input inverter
MNI AN A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI AN A_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* NAND3
MN0 Y AN N0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN1 N0 B N1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN2 N1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 Y AN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS
