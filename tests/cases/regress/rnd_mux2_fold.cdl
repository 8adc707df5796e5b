* ----------------------------------------------------------------------------
* rnd_mux2_fold.cdl  Two-input multiplexer with a folded pfet, random draw
* ----------------------------------------------------------------------------
* Drawn from ordinary netlists with seed 1. The build wrote it with
* licon.5c errors at the second licon of the folded 1.5 um pfet.
.SUBCKT rnd_mux2_fold A0 A1 S VGND VNB VPB VPWR Y
MN0 SN S VGND VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
MP0 SN S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN1 A0N A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.445 L=0.15
MP1 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
MN2 A1N A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.505 L=0.15
MP2 A1N A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
MN3 M SN A0N VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP3 M S A0N VPB sky130_fd_pr__pfet_01v8 W=0.67 L=0.15
MN4 M S A1N VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MP4 M SN A1N VPB sky130_fd_pr__pfet_01v8 W=0.69 L=0.15
MN5 Y M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP5 Y M VPWR VPB sky130_fd_pr__pfet_01v8 W=0.555 L=0.15
.ENDS
