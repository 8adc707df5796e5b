* ----------------------------------------------------------------------------
* skcell7t_schmitt_inv  Schmitt-trigger inverter
* ----------------------------------------------------------------------------
* The feedback devices MNF and MPF set the hysteresis. MNF lies between
* 0.84 and 1.02 um, so that the same device at half width is still one
* legal finger.
.SUBCKT skcell7t_schmitt_inv A VGND VNB VPB VPWR Y

* pull-down stack and feedback
MN1 W A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 Y A W VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNF W Y VPWR VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15

* pull-up stack and feedback
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 Y A X VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MPF X Y VGND VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
