* ----------------------------------------------------------------------------
* latch_loop.cdl  Transmission-gate latch, transparent while CLK is high
* ----------------------------------------------------------------------------
* S holds !D. While CLK is low the feedback gate closes the loop S, X, Q_N
* through two inverters.
.SUBCKT latch_loop CLK D Q_N VGND VNB VPB VPWR

* clock inverter
MNC CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* data inverter
MND DN D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPD DN D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* input gate
MNI S CLK DN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI S CLKN DN VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* loop inverters
MNX X S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPX X S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MNQ Q_N X VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPQ Q_N X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15

* feedback gate
MNF S CLKN Q_N VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPF S CLK Q_N VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
