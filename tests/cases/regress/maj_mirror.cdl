* ----------------------------------------------------------------------------
* maj_mirror.cdl  Mirror majority gate with restored output
* ----------------------------------------------------------------------------
* CN is the mirror carry, !MAJ(A, B, C).
.SUBCKT maj_mirror A B C VGND VNB VPB VPWR Y

* pull-down
MN0 N0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 CN C N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN4 CN B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* pull-up
MP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 P0 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 CN C P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP4 CN B P1 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* output inverter
MNY Y CN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY Y CN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
