* ----------------------------------------------------------------------------
* nor2_m4.cdl  Two-input NOR, every device given m=4
* ----------------------------------------------------------------------------
.SUBCKT nor2_m4 A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
MP0 Y A P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15 m=4
MP1 P0 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15 m=4
.ENDS
