* ----------------------------------------------------------------------------
* skcell7t_c2  Muller C-element with a weak feedback inverter
* ----------------------------------------------------------------------------
* Z is the inverted state. The feedback inverter is made weak by stacks of
* minimum devices (four nfets, two pfets), because L stays at 0.15 um. The
* pull-up pfets are three fingers wide so that they flip Z against the
* nfet stack at sf.
.SUBCKT skcell7t_c2 A B VGND VNB VPB VPWR Y

* forward stacks
MNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNB Z B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15
MPB Z B P1 VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15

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
