* ----------------------------------------------------------------------------
* c2mos_inv  Clocked inverter with its own clock inverter
* ----------------------------------------------------------------------------
* Its Y net once had a met1 notch fill that ended off the 5 nm grid.
.SUBCKT c2mos_inv A CLK VGND VNB VPB VPWR Y

* clock inverter
MP0 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN0 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15

* clocked stack
MP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP2 Y CLK_N P1 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN2 Y CLK N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
.ENDS
