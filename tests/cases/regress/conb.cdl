* ----------------------------------------------------------------------------
* conb.cdl  Constant 1 and constant 0 in one cell
* ----------------------------------------------------------------------------
* Two diode-connected devices, each holding the gate of the other output.
.SUBCKT conb HI LO VGND VNB VPB VPWR
MND HN HN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPH HI HN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.60 L=0.15
MPD HP HP VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNL LO HP VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
