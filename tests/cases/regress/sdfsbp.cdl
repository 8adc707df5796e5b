* ----------------------------------------------------------------------------
* sdfsbp.cdl  Scan flip-flop with active-low set, Q and Q_N
* ----------------------------------------------------------------------------
* 40 devices. The scan mux gives M = !(SCE ? SCD : D). The master is
* transparent while CLK is low and the slave while CLK is high; SET_B low
* forces MB and, through the slave's NOR, Q to 1 whatever the clock.
.SUBCKT sdfsbp CLK D SCD SCE SET_B VGND VNB VPB VPWR Q Q_N

* clock and control inverters
MNC1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNC2 CLKB CLKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC2 CLKB CLKN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNS SCEN SCE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS SCEN SCE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNR SET SET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPR SET SET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15

* scan mux
MPM0 PM0 D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MPM1 M SCE PM0 VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNM1 M SCEN NM0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNM0 NM0 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPM2 PM1 SCD VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MPM3 M SCEN PM1 VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNM3 M SCE NM1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNM2 NM1 SCD VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* master
MNT1 MA CLKN M VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT1 MA CLKB M VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPA0 MB MA VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPA1 MB SET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNA0 MB MA NA0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA1 NA0 SET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPF0 PF0 MB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPF1 MA CLKN PF0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNF1 MA CLKB NF0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF0 NF0 MB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* slave
MNT2 SA CLKB MB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT2 SA CLKN MB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPO0 PO0 SA VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MPO1 SB SET PO0 VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNO0 SB SA VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNO1 SB SET VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPG0 PG0 SB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPG1 SA CLKB PG0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNG1 SA CLKN NG0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNG0 NG0 SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* outputs
MNQ Q SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPQ Q SB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MNQN Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
.ENDS
