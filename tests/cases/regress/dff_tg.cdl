* ----------------------------------------------------------------------------
* dff_tg.cdl  Transmission-gate D flip-flop, rising edge
* ----------------------------------------------------------------------------
* The master is transparent while CLK is low and the slave while CLK is
* high. M1 holds !D and S1 holds D.
.SUBCKT dff_tg CLK D Q Q_N VGND VNB VPB VPWR

* clock inverter
MNC CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* data inverter
MND DN D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPD DN D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* master input gate
MNI M1 CLKN DN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI M1 CLK DN VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* master inverter
MNM M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPM M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15

* master feedback
MNMF MF M2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPMF MF M2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNMG M1 CLK MF VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPMG M1 CLKN MF VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* slave input gate
MNS S1 CLK M2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS S1 CLKN M2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* slave inverter
MNQN Q_N S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPQN Q_N S1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* slave feedback
MNSF SF Q_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPSF SF Q_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNSG S1 CLKN SF VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPSG S1 CLK SF VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* output inverter
MNQ Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
