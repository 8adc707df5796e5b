* schmitt_dc  Switching thresholds of skcell7t_schmitt_inv
* ----------------------------------------------------------------------------
* A rises from 0 to VDD in 2 us and falls back in 2 us. These ramps stand
* in for up and down DC sweeps, but at -40 C (sf_n40C_1v60, fs_n40C_1v60)
* they are too fast for DC thresholds: Y turns late on each branch, and the
* hysteresis is larger than at DC. A .dc sweep is not used, because in
* sign-off's simulator set-up every sweep point is solved again from gmin
* stepping and lands on the other branch of the loop, which gave the
* thresholds in the wrong order.

VPWR vpwr 0 {vdd}
VA   a    0 PWL(0 0 2u {vdd} 4u 0)

XDUT a 0 0 vpwr vpwr y skcell7t_schmitt_inv

.tran 0.2n 4u 0 1n

.meas tran upper_v      find v(a) when v(y)={vdd/2} fall=1
.meas tran lower_v      find v(a) when v(y)={vdd/2} rise=1
.meas tran hysteresis_v param='upper_v - lower_v'

.end
