* ----------------------------------------------------------------------------
* one_nfet  A single nfet pulling Y to VGND
* ----------------------------------------------------------------------------
* Its Y net once had an li1 notch fill that ended off the 5 nm grid. The
* reader refuses it now, because Y reaches VGND only, so tests/test_grid.py
* gives its devices to the later stages directly.
.SUBCKT one_nfet A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
.ENDS
