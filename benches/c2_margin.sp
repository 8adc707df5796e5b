* c2_margin  Flip time of the C-elements against their feedback inverters
* ----------------------------------------------------------------------------
* Both outputs start high with A high and B low, which the feedback
* inverters hold. RESET then pulls skcell7t_c2r low, A falls to flip
* skcell7t_c2, and B completes the agreement on the two later flips,
* which are timed from B. Each output carries 5 fF.

VPWR  vpwr  0 {vdd}
VA    a     0 PWL(0 {vdd} 3n {vdd} 3.06n 0 5n 0 5.06n {vdd} 8n {vdd} 8.06n 0)
VB    b     0 PWL(0 0 5.5n 0 5.56n {vdd} 8.5n {vdd} 8.56n 0)
VR    reset 0 PWL(0 0 0.5n 0 0.56n {vdd} 2n {vdd} 2.06n 0)

XC2  a b 0 0 vpwr vpwr y2 skcell7t_c2
XC2R a b reset 0 0 vpwr vpwr yr skcell7t_c2r
CY2  y2 0 5f
CYR  yr 0 5f

.ic v(y2)={vdd} v(yr)={vdd}

.tran 1p 11n

.meas tran c2_rise   trig v(b) val={vdd/2} rise=1 targ v(y2) val={vdd/2} rise=1 td=5.4n
.meas tran c2_fall   trig v(b) val={vdd/2} fall=1 targ v(y2) val={vdd/2} fall=1 td=8.4n
.meas tran c2r_rise  trig v(b) val={vdd/2} rise=1 targ v(yr) val={vdd/2} rise=1 td=5.4n
.meas tran c2r_fall  trig v(b) val={vdd/2} fall=1 targ v(yr) val={vdd/2} fall=1 td=8.4n
.meas tran c2r_reset trig v(reset) val={vdd/2} rise=1 targ v(yr) val={vdd/2} fall=1

.meas tran c2_rise_ps   param='c2_rise * 1e12'
.meas tran c2_fall_ps   param='c2_fall * 1e12'
.meas tran c2r_rise_ps  param='c2r_rise * 1e12'
.meas tran c2r_fall_ps  param='c2r_fall * 1e12'
.meas tran c2r_reset_ps param='c2r_reset * 1e12'

.end
