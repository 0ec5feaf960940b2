parcel-csa curve_pulses: OUT for 3, 30 and 120 fC detector pulses into 250 pF
* One transient a charge, each from its own operating point, so that no tail
* of an earlier pulse reaches the next. Each writes OUT against its baseline
* (the value just before the pulse) in mV, with the charge as a second column,
* for scripts/plot_pulses.py.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p

* DETECTOR PULSE
* A unit pulse of 10 ns area (1 ns edges, 9 ns flat) at 5 us drives a
* transconductance that draws the current out of IN, so that alter sets the
* charge: Q = gain * 10 ns.
vshape SHAPE 0 PULSE(0 1 5u 1n 1n 9n 100u)
gdet IN VSS SHAPE 0 0.3u

.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl

* 3 FC
alter @gdet[gain] = 0.3u
tran 10n 20u
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let vlev = vlow + 1e-6
meas tran tlow when v(out)=$&vlev fall=1 td=5u
let out_mv = 1000*(v(out) - vbase)
let charge_fc = 0*out_mv + 3
wrdata pulse_3fc.txt out_mv charge_fc
let r = 1000*(vbase - vlow)
let t = (tlow - 5e-6)*1e9
set out3 = $&r
set tpk3 = $&t

* 30 FC
alter @gdet[gain] = 3u
tran 10n 20u
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let vlev = vlow + 1e-6
meas tran tlow when v(out)=$&vlev fall=1 td=5u
let out_mv = 1000*(v(out) - vbase)
let charge_fc = 0*out_mv + 30
wrdata pulse_30fc.txt out_mv charge_fc
let r = 1000*(vbase - vlow)
let t = (tlow - 5e-6)*1e9
set out30 = $&r
set tpk30 = $&t

* 120 FC
alter @gdet[gain] = 12u
tran 10n 20u
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let vlev = vlow + 1e-6
meas tran tlow when v(out)=$&vlev fall=1 td=5u
let out_mv = 1000*(v(out) - vbase)
let charge_fc = 0*out_mv + 120
wrdata pulse_120fc.txt out_mv charge_fc

let out_3fc_mv = $out3
let out_30fc_mv = $out30
let out_120fc_mv = 1000*(vbase - vlow)
let tpeak_3fc_ns = $tpk3
let tpeak_30fc_ns = $tpk30
let tpeak_120fc_ns = (tlow - 5e-6)*1e9
let baseline_v = vbase
print out_3fc_mv out_30fc_mv out_120fc_mv tpeak_3fc_ns tpeak_30fc_ns tpeak_120fc_ns baseline_v
.endc
.end
