* ----------------------------------------------------------------------------
* sr_nand.cdl  SR latch of two cross-coupled NAND2 gates
* ----------------------------------------------------------------------------
.SUBCKT sr_nand Q Q_N R_N S_N VGND VNB VPB VPWR

* Q = !(S_N Q_N)
MN0 Q S_N N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 Q_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Q S_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MP1 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* Q_N = !(R_N Q)
MN2 Q_N R_N N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N1 Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP2 Q_N R_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MP3 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS
