* Loop gain by Middlebrook's double injection at the probe vinj (from the
* output node to the feedback node, + at the feedback node) and iinj (into the
* feedback node). Needs the control variables lgout and lgfb, the two nodes.
* Leaves pmv (degrees, at the last unity crossing) and fcv (Hz) in the current
* plot, and the plot's T. With the variable lg_coarse set, the sweeps run at
* 20 points a decade from 100 kHz, below every crossover the benches meet.
* Each sweep's own operating point (kept by the option keepopinfo) is
* state-checked (state_check.ctl); lg_ok is 0 when one of them fails, and the
* bench then prints no figure.
set lg_ok = 1
set lg_points = 40
set lg_start = 1
if $?lg_coarse
  set lg_points = 20
  set lg_start = 100k
end
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec $lg_points $lg_start 1g
let tv = -v($lgout)/v($lgfb)
set lg_vplot = $curplot
.include lg_opcheck.ctl
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec $lg_points $lg_start 1g
set lg_iplot = $curplot
.include lg_opcheck.ctl
let ia = i(vinj)
let ti = ia/(1 - ia)
let tvv = {$lg_vplot}.tv
let tlg = (tvv*ti - 1)/(tvv + ti + 2)
let tmag = mag(tlg)
let tph = 180 + 180*cph(tlg)/pi

* LAST UNITY CROSSING
* Searched from the top of the sweep and interpolated in log f, because
* ngspice's meas ... cross=last proved unreliable. With no crossing pmv stays
* undefined and the run fails.
let lgf = real(frequency)
let nlg = length(tmag)
let kk = nlg - 1
let kx = 0
while kk > 0
  let lga = tmag[kk - 1]
  let lgb = tmag[kk]
  let lgp = (lga - 1)*(lgb - 1)
  if kx = 0
    if lgp <= 0
      let kx = kk
    end
  end
  let kk = kk - 1
end
if kx > 0
  let lf1 = ln(lgf[kx - 1])
  let lf2 = ln(lgf[kx])
  let lm1 = ln(tmag[kx - 1])
  let lm2 = ln(tmag[kx])
  let ux = lm1/(lm1 - lm2)
  let fcv = exp(lf1 + ux*(lf2 - lf1))
  let pmv = tph[kx - 1] + ux*(tph[kx] - tph[kx - 1])
end
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
