* ----------------------------------------------------------------------------
* tiehi_fold.cdl  Constant 1 with a folded output pfet
* ----------------------------------------------------------------------------
.SUBCKT tiehi_fold VGND VNB VPB VPWR HI
MND HN HN VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
MPH HI HN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.30 L=0.15
.ENDS
