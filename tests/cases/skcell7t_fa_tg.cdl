* ----------------------------------------------------------------------------
* skcell7t_fa_tg  Transmission-gate full adder with restored SUM and COUT
* ----------------------------------------------------------------------------
* X = A ^ B is chosen by A from B buffered twice (BN and BB), so that A and
* B drive gates only, and XN is its inverse. The inner carry node KN holds
* the inverted carry: where X is 1 the transmission gate passes CINB, the
* inverse of CIN; where X is 0, A equals B and one of two stacks drives KN.
* The inverted sum SN is chosen by CIN between X and XN. COUT and SUM are
* restored by static inverters.
*
* The paper "Self-Timed Pipeline with Adder" (section "Summary of
* performance of basic circuits") drops the pass devices on paths that
* carry only a constant. Here the carry's constant paths are the stacks on
* KN: the generate stack (A and B both 1) carries only VGND and is two
* nfets, its pfets dropped; the kill stack (A and B both 0) carries only
* VPWR and is two pfets, its nfets dropped. On the inverted node the
* generate path is nfets to VGND and the kill path pfets from VPWR, which
* keeps the carry path to two inversions (CIN to CINB, KN to COUT). No
* device was added for room: the least break count of this netlist has a
* placement that fits the template's room.
.SUBCKT skcell7t_fa_tg A B CIN COUT SUM VGND VNB VPB VPWR

* input inverters, and B buffered
MNA AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNB BN B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNBB BB BN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPBB BB BN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNC CINB CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPC CINB CIN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* X = A ? BN : BB, and XN
MNX1 BN A X VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX1 BN AN X VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNX0 BB AN X VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPX0 BB A X VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNXN XN X VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPXN XN X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* KN: propagate CINB where X is 1, generate to VGND, kill from VPWR
MNP CINB X KN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPP CINB XN KN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNG1 KN A G1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MNG2 G1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPK1 KN A K1 VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MPK2 K1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* SN = CIN ? X : XN
MNS1 X CIN SN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPS1 X CINB SN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNS0 XN CINB SN VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPS0 XN CIN SN VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15

* restoring stages
MNCO COUT KN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPCO COUT KN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MNSO SUM SN VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MPSO SUM SN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
