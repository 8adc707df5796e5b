* ----------------------------------------------------------------------------
* nor3b.cdl  Three-input NOR with an inverted input
* ----------------------------------------------------------------------------
* Y = !(A | B | !C_N). The NOR's 0.84 um nfets and 1.0 um pfets fold into
* two fingers each.
.SUBCKT nor3b A B C_N VGND VNB VPB VPWR Y

* input inverter
MNI CN C_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI CN C_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* NOR3
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN2 Y CN VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 P1 B P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 Y CN P1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS
