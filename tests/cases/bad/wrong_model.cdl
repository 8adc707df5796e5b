* ----------------------------------------------------------------------------
* wrong_model.cdl  Device model outside the two core devices
* ----------------------------------------------------------------------------
* Refusal: device model that is not nfet_01v8 or pfet_01v8
.SUBCKT wrong_model A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_nokit W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
