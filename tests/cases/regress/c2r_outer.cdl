* ----------------------------------------------------------------------------
* c2r_outer.cdl  Muller C-element with reset, A outer in both stacks
* ----------------------------------------------------------------------------
* skcell7t_c2r with A the outer device of both stacks.
.SUBCKT c2r_outer A B RESET VGND VNB VPB VPWR Y

* forward stacks
MNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNB Z B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15
MPB Z B P1 VPB sky130_fd_pr__pfet_01v8 W=2.40 L=0.15

* output NOR2
MNY Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNR Y RESET VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPR P2 RESET VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MPY Y Z P2 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* weak feedback inverter
MNK1 Z Y K1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK2 K1 Y K2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK3 K2 Y K3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNK4 K3 Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPK1 Z Y J1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPK2 J1 Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
