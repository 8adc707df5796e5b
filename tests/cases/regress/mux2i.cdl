* ----------------------------------------------------------------------------
* mux2i.cdl  Inverting 2:1 mux of two clocked inverters
* ----------------------------------------------------------------------------
* Y = !A0 while S is low, !A1 while S is high.
.SUBCKT mux2i A0 A1 S VGND VNB VPB VPWR Y

* select inverter
MNS SN S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS SN S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* A0 branch
MP0 P0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y S P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 Y SN N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN0 N0 A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* A1 branch
MP2 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP3 Y SN P1 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN3 Y S N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN2 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
.ENDS
