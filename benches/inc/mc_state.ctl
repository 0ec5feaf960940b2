* One state of the mc bench, after its trim search: preamp tail current (100
* times IMON's), gain at 250 pF, phase margin at 250 pF and 10 pF. Leaves the
* control variables st_itail (A), st_gain (mV/fC), st_pm250 and st_pm10
* (degrees), and st_ok (0 when the search or the operating point found no
* real state; the other variables are then not set).
.include tempco.ctl
alter cdet = 250p
set st_ok = 0
if $trim_ok = 1
  * TAIL CURRENT FROM IMON
  * the monitor conducts to IMON only in test mode
  alter @vten[dc] = $vsupply
  set st_tag = "mismatch state in test mode"
  .include state_op.ctl
end
if $st_ok = 1
  let it = 100*abs(i(vimon))
  set st_itail = $&it
  * back in detector mode, checked again before the loop-gain sweeps
  alter @vten[dc] = 0
  set st_tag = "mismatch state in detector mode"
  .include state_op.ctl
end
if $st_ok = 1
  * the gain at the state's code, from its trim search's transient
  set st_gain = $trim_gain
  .include state_loopgain.ctl
  set st_ok = $lg_ok
end
if $st_ok = 1
  set st_pm250 = $&pmv
  alter cdet = 10p
  .include state_loopgain.ctl
  set st_ok = $lg_ok
end
if $st_ok = 1
  set st_pm10 = $&pmv
end
