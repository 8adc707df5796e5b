* ----------------------------------------------------------------------------
* skcell7t_buf_x2  Buffer, drive 2
* ----------------------------------------------------------------------------
* Every finger is at the strip's largest width (0.51 um n, 0.805 um p), the
* second stage in two. A narrower first stage would put a width step into
* the shared diffusion, and its 0.045 um would cost a site.
.SUBCKT skcell7t_buf_x2 A VGND VNB VPB VPWR X

* first stage
MN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15
MP0 X_N A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.805 L=0.15

* second stage
MN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 W=1.02 L=0.15
MP1 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 W=1.61 L=0.15
.ENDS
