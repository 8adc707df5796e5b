* ----------------------------------------------------------------------------
* fa_tg.cdl  Transmission-gate full adder of 30 devices
* ----------------------------------------------------------------------------
* A test netlist for placement, not the library's adder. B and CI are
* buffered so that every input drives gates only. X = A ^ B and XN are
* built by transmission gates, and X selects the inverted sum SN and the
* inverted carry CON, which the output inverters restore.
.SUBCKT fa_tg A B CI CO S VGND VNB VPB VPWR

* input inverters and buffers
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNBB BB BN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPBB BB BN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNC CIN CI VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPC CIN CI VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNCB CIB CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPCB CIB CIN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* X = A ? BN : BB
MNX1 BN A X VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX1 BN AN X VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNX0 BB AN X VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX0 BB A X VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* XN = A ? BB : BN
MNY1 BB A XN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY1 BB AN XN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNY0 BN AN XN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPY0 BN A XN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* SN = X ? CIB : CIN
MNS1 CIB X SN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPS1 CIB XN SN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNS0 CIN XN SN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPS0 CIN X SN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* CON = X ? CIN : AN
MNK1 CIN X CON VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPK1 CIN XN CON VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNK0 AN XN CON VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPK0 AN X CON VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* output inverters
MNSO S SN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPSO S SN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNCO CO CON VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPCO CO CON VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
