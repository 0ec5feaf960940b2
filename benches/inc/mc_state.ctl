* One state of the mc bench: preamp tail current, gain at 250 pF, phase margin
* at 250 pF and 10 pF. Leaves the control variables st_itail (A), st_gain
* (mV/fC), st_pm250 and st_pm10 (degrees).
alter cdet = 250p
op
let it = abs(@m.xch.xpa.xtail.msky130_fd_pr__pfet_01v8[id])
set st_itail = $&it
tran 10n 15u
meas tran vbase find v(out) at=4.98u
meas tran vlow min v(out) from=5u to=15u
let g = 1000*(vbase - vlow)/30
set st_gain = $&g
.include loopgain.ctl
set st_pm250 = $&pmv
alter cdet = 10p
.include loopgain.ctl
set st_pm10 = $&pmv
