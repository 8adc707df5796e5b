* ----------------------------------------------------------------------------
* skcell7t_xor2_tg  Transmission-gate XOR2 with restored output
* ----------------------------------------------------------------------------
* B is buffered before the transmission gates so that every input drives
* gates only. Z is the XNOR node, restored by the output inverter.
.SUBCKT skcell7t_xor2_tg A B VGND VNB VPB VPWR Y

* input inverters
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNC BB BN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPC BB BN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* Z = A ? B : !B
MNT1 BB A Z VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPT1 BB AN Z VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNT2 BN AN Z VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPT2 BN A Z VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* output stage
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
