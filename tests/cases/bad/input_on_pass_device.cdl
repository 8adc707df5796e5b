* ----------------------------------------------------------------------------
* input_on_pass_device.cdl  Input that drives gates and a transmission gate
* ----------------------------------------------------------------------------
* Refusal: input port on gates and on the diffusion of pass devices (A)
.SUBCKT input_on_pass_device A B VGND VNB VPB VPWR Y
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNT1 Z B A VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPT1 Z BN A VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNT2 Z BN AN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPT2 Z B AN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
