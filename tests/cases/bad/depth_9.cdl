* ----------------------------------------------------------------------------
* depth_9.cdl  Subcircuits nested nine levels deep, one past the limit
* ----------------------------------------------------------------------------
* Refusal: hierarchy deeper than 8 levels (level9 at level 9)
.SUBCKT depth_9 A VGND VNB VPB VPWR Y
XI1 A VGND VNB VPB VPWR Y level2
.ENDS
.SUBCKT level2 A VGND VNB VPB VPWR Y
XI2 A VGND VNB VPB VPWR Y level3
.ENDS
.SUBCKT level3 A VGND VNB VPB VPWR Y
XI3 A VGND VNB VPB VPWR Y level4
.ENDS
.SUBCKT level4 A VGND VNB VPB VPWR Y
XI4 A VGND VNB VPB VPWR Y level5
.ENDS
.SUBCKT level5 A VGND VNB VPB VPWR Y
XI5 A VGND VNB VPB VPWR Y level6
.ENDS
.SUBCKT level6 A VGND VNB VPB VPWR Y
XI6 A VGND VNB VPB VPWR Y level7
.ENDS
.SUBCKT level7 A VGND VNB VPB VPWR Y
XI7 A VGND VNB VPB VPWR Y level8
.ENDS
.SUBCKT level8 A VGND VNB VPB VPWR Y
XI8 A VGND VNB VPB VPWR Y level9
.ENDS
.SUBCKT level9 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
