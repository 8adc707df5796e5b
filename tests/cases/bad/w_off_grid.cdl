* ----------------------------------------------------------------------------
* w_off_grid.cdl  Device width off the 0.005 um grid
* ----------------------------------------------------------------------------
* Refusal: W off the 0.005 um grid
.SUBCKT w_off_grid A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.512 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
