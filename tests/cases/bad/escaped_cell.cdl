* ----------------------------------------------------------------------------
* escaped_cell.cdl  Cell name that is a path out of the output folder
* ----------------------------------------------------------------------------
* Refusal: cell name that is not a plain identifier (../../escaped_cell)
.SUBCKT ../../escaped_cell A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
