* ----------------------------------------------------------------------------
* xor3.cdl  Three-input XOR of transmission gates with buffered inputs
* ----------------------------------------------------------------------------
* X = A ^ B from the buffered A and its complement, Z = !(X ^ C), and
* Y = !Z restores the output.
.SUBCKT xor3 A B C VGND VNB VPB VPWR Y

* input buffers
MNA1 AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNA2 AB AN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA2 AB AN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNB1 BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB1 BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNB2 BB BN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB2 BB BN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNC1 CN C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC1 CN C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15

* first stage, X = BB ? AN : AB
MN1 X BN AB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 X BB AB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN2 X BB AN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 X BN AN VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* complement of X
MNX XN X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPX XN X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15

* second stage, Z = C ? X : XN
MN3 Z CN XN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP3 Z C XN VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN4 Z C X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP4 Z CN X VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* output
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPY Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
.ENDS
