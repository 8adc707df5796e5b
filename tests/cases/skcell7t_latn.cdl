* ----------------------------------------------------------------------------
* skcell7t_latn  Transmission-gate latch, transparent while GATE_N is low
* ----------------------------------------------------------------------------
* D is inverted before the input gate so that every input drives gates
* only. S holds !D, and while GATE_N is high the feedback gate closes the
* loop S, X, Q_N through two inverters.
.SUBCKT skcell7t_latn D GATE_N Q_N VGND VNB VPB VPWR

* gate inverter
MNG G GATE_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPG G GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* data inverter
MND DN D VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPD DN D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* input gate
MNI S G DN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPI S GATE_N DN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* loop inverters
MNX X S VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX X S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNQ Q_N X VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPQ Q_N X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* feedback gate
MNF S GATE_N Q_N VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPF S G Q_N VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
