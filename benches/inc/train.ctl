* Responses of a pulse train, by the specification: OUT's largest excursion
* (a fall, for signal) from its value just before each pulse.
* Needs in the current plot: npulse, tfirst, tstep (s), and the variable
* outnode (the output node's name). Leaves resp (V).
let resp = vector(npulse)
let kk = 0
while kk < npulse
  let tp = tfirst + kk*tstep
  let tb = tp - 20e-9
  let te = tp + 10e-6
  meas tran vbase find v($outnode) at=$&tb
  meas tran vlow min v($outnode) from=$&tp to=$&te
  let resp[kk] = vbase - vlow
  let kk = kk + 1
end
