* ----------------------------------------------------------------------------
* schmitt_buf.cdl  Schmitt-trigger buffer
* ----------------------------------------------------------------------------
.SUBCKT schmitt_buf A VGND VNB VPB VPWR X

* pull-down stack and feedback
MN1 N0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 AN A N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNF N0 AN VPWR VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* pull-up stack and feedback
MP1 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 AN A P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MPF P0 AN VGND VPB sky130_fd_pr__pfet_01v8 W=1.20 L=0.15

* output inverter
MNX X AN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX X AN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
