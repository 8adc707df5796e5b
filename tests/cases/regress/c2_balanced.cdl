* ----------------------------------------------------------------------------
* c2_balanced.cdl  Muller C-element with balanced input stacks
* ----------------------------------------------------------------------------
* skcell7t_c2 with its p stack swapped, so that A is at VGND in the n stack
* and B is at VPWR in the p stack.
.SUBCKT c2_balanced A B VGND VNB VPB VPWR Y

* forward stacks
MNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNB Z B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA Z A P1 VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15
MPB P1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15

* output inverter
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* weak feedback inverter
MNK1 Z Y K1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK2 K1 Y K2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK3 K2 Y K3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK4 K3 Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPK1 Z Y J1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPK2 J1 Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
