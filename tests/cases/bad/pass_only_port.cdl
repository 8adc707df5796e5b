* ----------------------------------------------------------------------------
* pass_only_port.cdl  Output taken from a transmission gate
* ----------------------------------------------------------------------------
* Refusal: port that reaches only sources and drains of pass devices (Y)
.SUBCKT pass_only_port A B VGND VNB VPB VPWR Y
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNT Y B AN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPT Y BN AN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
