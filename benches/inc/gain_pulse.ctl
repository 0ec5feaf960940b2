* The response and peaking of the gain deck's 30 fC detector pulse at 5 us,
* by the specification: OUT's largest fall from its value just before the
* pulse, over 30, and the time from the pulse to OUT's extreme, where OUT's
* slope crosses zero (interpolated between time points). Leaves gp_mv_per_fc
* and gp_tpeak_ns, and tlow, vbase and vlow in the current plot.
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let slope = deriv(v(out))
meas tran tlow when slope=0 rise=1 td=5.3u
let gp_mv_per_fc = 1000*(vbase - vlow)/30
let gp_tpeak_ns = (tlow - 5e-6)*1e9
