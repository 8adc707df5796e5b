* ----------------------------------------------------------------------------
* xnor2_cmos.cdl  Static CMOS exclusive NOR, Y = !(A ^ B)
* ----------------------------------------------------------------------------
.SUBCKT xnor2_cmos A B VGND VNB VPB VPWR Y

* input inverters
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* pull-down
MN0 Y A N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 BN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 Y AN N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* pull-up
MP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 P0 BN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 Y AN P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 Y B P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
