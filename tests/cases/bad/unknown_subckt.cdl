* ----------------------------------------------------------------------------
* unknown_subckt.cdl  Instance of a subcircuit that is not defined
* ----------------------------------------------------------------------------
* Refusal: syntax error (unknown subcircuit)
.SUBCKT unknown_subckt A VGND VNB VPB VPWR Y
XI0 A VGND VNB VPB VPWR Y skcell7t_nand9
.ENDS
