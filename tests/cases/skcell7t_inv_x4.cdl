* ----------------------------------------------------------------------------
* skcell7t_inv_x4  Inverter, drive 4
* ----------------------------------------------------------------------------
* Each device is four fingers at the strip's largest width (0.51 um n,
* 0.805 um p).
.SUBCKT skcell7t_inv_x4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.04 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=3.22 L=0.15
.ENDS
