* ----------------------------------------------------------------------------
* skcell7t_tap  Well and substrate taps
* ----------------------------------------------------------------------------
* The n tap joins the nwell to VPWR and the p tap joins the substrate to
* VGND, so the cell has only the two rail ports.
.SUBCKT skcell7t_tap VGND VPWR
.ENDS
