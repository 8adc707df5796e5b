* ----------------------------------------------------------------------------
* inv_chain30.cdl  A chain of 30 inverters (60 devices)
* ----------------------------------------------------------------------------
* Written by tests/cases/regress/make_chains.py; do not edit by hand. A test
* of the placer's size: every stage shares its rail with its neighbour in a
* row of least breaks, and each stage's output crosses to the next gate.
.SUBCKT inv_chain30 A VGND VNB VPB VPWR Y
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
MN11 N12 N11 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP11 N12 N11 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN12 N13 N12 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP12 N13 N12 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN13 N14 N13 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP13 N14 N13 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN14 N15 N14 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP14 N15 N14 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN15 N16 N15 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP15 N16 N15 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN16 N17 N16 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP16 N17 N16 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN17 N18 N17 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP17 N18 N17 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN18 N19 N18 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP18 N19 N18 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN19 N20 N19 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP19 N20 N19 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN20 N21 N20 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP20 N21 N20 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN21 N22 N21 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP21 N22 N21 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN22 N23 N22 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP22 N23 N22 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN23 N24 N23 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP23 N24 N23 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN24 N25 N24 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP24 N25 N24 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN25 N26 N25 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP25 N26 N25 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN26 N27 N26 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP26 N27 N26 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN27 N28 N27 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP27 N28 N27 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN28 N29 N28 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP28 N29 N28 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
MN29 Y N29 VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP29 Y N29 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS
