parcel-csa gain: response to a 30 fC detector pulse into 250 pF, over 30
* Response by the specification: OUT's largest excursion from its value just
* before the pulse (OUT falls for signal), 10 pF on OUT. The same run gives
* the pulse shape (F14): the peaking time, from the pulse to OUT's extreme, and
* the pole-zero residue, OUT's largest excursion past its baseline (upwards)
* after the peak, over the peak (0 when OUT never crosses its baseline).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON parcel_channel
cdet IN VSS 250p
* 30 fC: 3 uA for 10 ns (1 ns edges, 9 ns flat), drawn out of IN at 5 us
idet IN VSS PULSE(0 3u 5u 1n 1n 9n 100u)

* RF AND CF REPLICAS
* their product against its tt, 27 C value scales the 1 us peaking to this corner
xrep_rf nrep_rf 0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.5
vrep_rf nrep_rf 0 0.1
xrep_cf 0 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.control
set chan = xch.xo
.include inc/tempco.ctl
alter @b.xrep_rf.brbody[tc1] = tcx1
alter @b.xrep_rf.brbody[tc2] = 2.7e-6
alter @b.xrep_rf.brbody[dtemp] = 2
tran 10n 25u
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let vlev = vlow + 1e-6
meas tran tlow when v(out)=$&vlev fall=1 td=5u
meas tran vhigh max v(out) from=$&tlow to=25u
let mv_per_fc = 1000*(vbase - vlow)/30
let tpeak_ns = (tlow - 5e-6)*1e9
let past = vhigh - vbase
let undershoot_pct = 100*(past + abs(past))/2/(vbase - vlow)
* Rf Cf of the replicas at tt, 27 C
let rc_tt = 0.99606e-6
let rc_corner = 0.1/abs(i(vrep_rf))*@c.xrep_cf.c1[capacitance]
let rc_scale = rc_corner[0]/rc_tt
let tpeak_scaled = tpeak_ns/(1000*rc_scale)
print mv_per_fc tpeak_ns undershoot_pct rc_scale tpeak_scaled
* the waveforms of the datasheet's typical plot (make typical)
wrdata typical_wave.txt v(xch.out_pa) v(xch.out_sh) v(out)
.endc
.end
