* ----------------------------------------------------------------------------
* einvp.cdl  Tristate inverter, Z = !A while TE is high
* ----------------------------------------------------------------------------
.SUBCKT einvp A TE VGND VNB VPB VPWR Z

* enable inverter
MNT TEN TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT TEN TE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* enabled stack
MP0 P0 TEN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Z A P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN1 Z A N0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN0 N0 TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ENDS
