* ----------------------------------------------------------------------------
* supply_vnb_gate.cdl  NAND2 with one input tied to the nfet body supply
* ----------------------------------------------------------------------------
* Refusal: VNB on a gate, as VPB and VNB may only be bodies
.SUBCKT supply_vnb_gate A VGND VNB VPB VPWR Y
MN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MN1 N1 VNB VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MP1 Y VNB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
