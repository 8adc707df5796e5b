* ----------------------------------------------------------------------------
* rnd_2_2.cdl  OR-AND-invert with unequal devices, random draw
* ----------------------------------------------------------------------------
* Drawn from ordinary netlists with seed 2 of the steering score, as given
* in the routing repair: 6 devices, 17 sites against a lower bound of 9 at
* commit 18ac23d.
.SUBCKT rnd_2_2 A B C VGND VNB VPB VPWR Y
MN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 W=0.445 L=0.15
MN1 Y B N1 VNB sky130_fd_pr__nfet_01v8 W=1.4 L=0.15
MN2 N1 C VGND VNB sky130_fd_pr__nfet_01v8 W=1.005 L=0.15
MP0 Y A P2 VPB sky130_fd_pr__pfet_01v8 W=1.305 L=0.15
MP1 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.29 L=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.705 L=0.15
.ENDS
