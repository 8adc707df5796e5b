* ----------------------------------------------------------------------------
* inv_clocked.cdl  Clocked inverter, driving while CLK is high
* ----------------------------------------------------------------------------
.SUBCKT inv_clocked A CLK VGND VNB VPB VPWR Y

* clock inverter
MNC CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* clocked stack
MP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y CLK_N P0 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 Y CLK N0 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN0 N0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
.ENDS
