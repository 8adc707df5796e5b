* ----------------------------------------------------------------------------
* rnd_2_11.cdl  Transmission-gate XOR2, random draw
* ----------------------------------------------------------------------------
* Drawn from ordinary netlists with seed 2 of the steering score, as given
* in the routing repair: 145 contested elements after 7 passes at commit
* 18ac23d.
.SUBCKT rnd_2_11 A B VGND VNB VPB VPWR Y
MN0 BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
MP0 BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.51 L=0.15
MN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.435 L=0.15
MP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.725 L=0.15
MN2 AB AN VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP2 AB AN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.41 L=0.15
MN3 Z B AB VNB sky130_fd_pr__nfet_01v8 W=0.465 L=0.15
MP3 Z BN AB VPB sky130_fd_pr__pfet_01v8 W=0.655 L=0.15
MN4 Z BN AN VNB sky130_fd_pr__nfet_01v8 W=0.485 L=0.15
MP4 Z B AN VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN5 Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP5 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=0.915 L=0.15
.ENDS
