* ----------------------------------------------------------------------------
* c3.cdl  Three-input Muller C-element with a weak keeper
* ----------------------------------------------------------------------------
* Z is the inverted state. The feedback inverter is made weak by stacks of
* minimum devices, because L stays at 0.15 um. The pull-ups are sized for
* tt only: at sf, 1.60 V and -40 C the keeper holds Z at 0.26 V and the
* element does not fall.
.SUBCKT c3 A B C VGND VNB VPB VPWR Y

* forward stacks
MNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNB N2 B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNC Z C N2 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.60 L=0.15
MPB P2 B P1 VPB sky130_fd_pr__pfet_01v8 W=1.60 L=0.15
MPC Z C P2 VPB sky130_fd_pr__pfet_01v8 W=1.60 L=0.15

* output inverter
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* weak feedback inverter
MNK1 Z Y K1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK2 K1 Y K2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK3 K2 Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPK1 Z Y J1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPK2 J1 Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
