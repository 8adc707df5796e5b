* ----------------------------------------------------------------------------
* rnd_latch_fold.cdl  Clocked latch with folded devices, random draw
* ----------------------------------------------------------------------------
* Drawn from ordinary netlists with seed 1. The router gave up on it.
.SUBCKT rnd_latch_fold CLK D Q VGND VNB VPB VPWR
MN0 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.87 L=0.15
MP0 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN1 X D N1 VNB sky130_fd_pr__nfet_01v8 W=0.875 L=0.15
MN2 N1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP1 X D P2 VPB sky130_fd_pr__pfet_01v8 W=1.8 L=0.15
MP2 P2 CLKN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.54 L=0.15
MN3 Q X VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.895 L=0.15
MN4 X Q N3 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN5 N3 CLKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.99 L=0.15
MP4 X Q P4 VPB sky130_fd_pr__pfet_01v8 W=0.675 L=0.15
MP5 P4 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.53 L=0.15
.ENDS
