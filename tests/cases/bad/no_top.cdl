* ----------------------------------------------------------------------------
* no_top.cdl  Two subcircuits that instantiate each other
* ----------------------------------------------------------------------------
* Refusal: no top subcircuit, every one is instantiated by another
.SUBCKT ping A VGND VNB VPB VPWR Y
XI0 A VGND VNB VPB VPWR Y pong
.ENDS
.SUBCKT pong A VGND VNB VPB VPWR Y
XI0 A VGND VNB VPB VPWR Y ping
.ENDS
