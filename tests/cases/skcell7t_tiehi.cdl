* ----------------------------------------------------------------------------
* skcell7t_tiehi  Constant 1
* ----------------------------------------------------------------------------
* The diode-connected nfet holds the output pfet's gate near VGND, so no
* gate is tied straight to a rail.
.SUBCKT skcell7t_tiehi HI VGND VNB VPB VPWR
MN0 LO LO VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
