* ----------------------------------------------------------------------------
* inv_weak.cdl  Weak inverter of stacked minimum devices
* ----------------------------------------------------------------------------
.SUBCKT inv_weak A VGND VNB VPB VPWR Y

* pull-down stack
MN0 Y A N0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 N0 A N1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* pull-up stack
MP0 Y A P0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 P0 A P1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP2 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
