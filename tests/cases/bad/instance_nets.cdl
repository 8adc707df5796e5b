* ----------------------------------------------------------------------------
* instance_nets.cdl  Instance with fewer nets than its subcircuit ports
* ----------------------------------------------------------------------------
* Refusal: syntax error (instance net count)
.SUBCKT instance_nets A VGND VNB VPB VPWR Y
XI0 A Y VGND VNB VPB inv
.ENDS
.SUBCKT inv A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
