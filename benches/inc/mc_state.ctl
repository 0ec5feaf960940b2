* One state of the mc bench: preamp tail current (100 times IMON's), gain at 250 pF, phase margin
* at 250 pF and 10 pF. Leaves the control variables st_itail (A), st_gain
* (mV/fC), st_pm250 and st_pm10 (degrees).
.include tempco.ctl
alter cdet = 250p

* TAIL CURRENT FROM IMON
* the monitor conducts to IMON only in test mode
alter @vten[dc] = $vsupply
op
let it = 100*abs(i(vimon))
set st_itail = $&it
alter @vten[dc] = 0
tran 10n 5.5u
meas tran vbase find v(out) at=2.98u
meas tran vlow min v(out) from=3u to=5.5u
let g = 1000*(vbase - vlow)/30
set st_gain = $&g
.include loopgain.ctl
set st_pm250 = $&pmv
alter cdet = 10p
.include loopgain.ctl
set st_pm10 = $&pmv
