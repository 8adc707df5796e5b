* ----------------------------------------------------------------------------
* fa_mirror.cdl  Mirror full adder with restored SUM and COUT
* ----------------------------------------------------------------------------
* CON is !COUT and SN is !SUM. It has 6912 pairings of its fingers into
* columns, so the placer must choose the pairing inside its search.
.SUBCKT fa_mirror A B CIN COUT SUM VGND VNB VPB VPWR

* carry pull-down
MN0 N0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 CON CIN N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN3 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN4 CON B N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* carry pull-up
MP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 P0 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 CON CIN P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP4 CON B P1 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* sum pull-down
MN5 N2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN6 N2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN7 N2 CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN8 SN CON N2 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN9 N3 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN10 N4 B N3 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN11 SN CIN N4 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* sum pull-up
MP5 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP6 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP7 P2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP8 SN CON P2 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP9 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP10 P4 B P3 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP11 SN CIN P4 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* output inverters
MNCO COUT CON VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPCO COUT CON VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNSO SUM SN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPSO SUM SN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
