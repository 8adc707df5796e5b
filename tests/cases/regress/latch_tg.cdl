* ----------------------------------------------------------------------------
* latch_tg.cdl  Transmission-gate latch, transparent while CLK is high
* ----------------------------------------------------------------------------
* D is inverted before the input gate so that every input drives gates
* only. S holds !D, and the feedback inverter restores it from Q while
* CLK is low.
.SUBCKT latch_tg CLK D Q VGND VNB VPB VPWR

* clock inverter
MNC CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* data inverter
MND DN D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPD DN D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* input gate
MNI S CLK DN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI S CLKN DN VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* output inverter
MNQ Q S VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPQ Q S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* feedback inverter and gate
MNF FB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPF FB Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNG S CLKN FB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPG S CLK FB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
