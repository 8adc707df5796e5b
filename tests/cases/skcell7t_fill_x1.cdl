* ----------------------------------------------------------------------------
* skcell7t_fill_x1  Filler, one site
* ----------------------------------------------------------------------------
.SUBCKT skcell7t_fill_x1 VGND VNB VPB VPWR
.ENDS
