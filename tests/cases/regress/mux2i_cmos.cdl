* ----------------------------------------------------------------------------
* mux2i_cmos.cdl  Inverting 2:1 mux in static CMOS
* ----------------------------------------------------------------------------
* Y = !(S ? A1 : A0), an AOI22 of A0 with SN and A1 with S.
.SUBCKT mux2i_cmos A0 A1 S VGND VNB VPB VPWR Y

* select inverter
MNS SN S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS SN S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* AOI22
MN0 Y A0 N0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN1 N0 SN VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN2 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN3 N1 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 P0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 P0 SN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 Y A1 P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 Y S P0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS
