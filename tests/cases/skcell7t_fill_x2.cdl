* ----------------------------------------------------------------------------
* skcell7t_fill_x2  Filler, two sites
* ----------------------------------------------------------------------------
.SUBCKT skcell7t_fill_x2 VGND VNB VPB VPWR
.ENDS
