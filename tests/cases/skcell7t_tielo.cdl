* ----------------------------------------------------------------------------
* skcell7t_tielo  Constant 0
* ----------------------------------------------------------------------------
* The diode-connected pfet holds the output nfet's gate near VPWR, so no
* gate is tied straight to a rail.
.SUBCKT skcell7t_tielo LO VGND VNB VPB VPWR
MN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 HI HI VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
