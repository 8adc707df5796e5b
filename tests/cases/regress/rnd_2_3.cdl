* ----------------------------------------------------------------------------
* rnd_2_3.cdl  AND-OR with an output inverter, random draw
* ----------------------------------------------------------------------------
* Drawn from ordinary netlists with seed 2 of the steering score, as given
* in the routing repair: written with exit 0 at commit 18ac23d and broken
* li.6 at (0.23, 1.19).
.SUBCKT rnd_2_3 A B C D E VGND VNB VPB VPWR Y
MN0 Z A N1 VNB sky130_fd_pr__nfet_01v8 W=0.505 L=0.15
MN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.495 L=0.15
MN2 Z C N2 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MN3 N2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.89 L=0.15
MN4 Z E VGND VNB sky130_fd_pr__nfet_01v8 W=0.925 L=0.15
MP0 Z A P3 VPB sky130_fd_pr__pfet_01v8 W=0.725 L=0.15
MP1 Z B P3 VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
MP2 P3 C P4 VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
MP3 P3 D P4 VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
MP4 P4 E VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
MN5 Y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.475 L=0.15
MP5 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 W=2.055 L=0.15
.ENDS
