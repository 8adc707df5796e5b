* ----------------------------------------------------------------------------
* o2bb2ai.cdl  OR-AND-invert with two inverted inputs
* ----------------------------------------------------------------------------
.SUBCKT o2bb2ai A1_N A2_N B1 B2 VGND VNB VPB VPWR Y

* input NAND, X = !(A1_N A2_N)
MNA0 X A1_N N0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA1 N0 A2_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA0 X A1_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPA1 X A2_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* OAI stage
MN0 Y X N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N1 B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 N1 B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y B1 P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 P0 B2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
