* ----------------------------------------------------------------------------
* inv_chain12.cdl  A chain of 12 inverters (24 devices)
* ----------------------------------------------------------------------------
* Written by tests/cases/regress/make_chains.py; do not edit by hand. A test
* of the placer's size: every stage shares its rail with its neighbour in a
* row of least breaks, and each stage's output crosses to the next gate.
.SUBCKT inv_chain12 A VGND VNB VPB VPWR Y
MN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN1 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN2 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP2 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN3 N4 N3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP3 N4 N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN4 N5 N4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP4 N5 N4 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN5 N6 N5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP5 N6 N5 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN6 N7 N6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP6 N7 N6 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN7 N8 N7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP7 N8 N7 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN8 N9 N8 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP8 N9 N8 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN9 N10 N9 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP9 N10 N9 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN10 N11 N10 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP10 N11 N10 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN11 Y N11 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP11 Y N11 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
