* One step of the trim search: the peaking time at the code ts_code, from a
* 30 fC detector pulse (itrim, at 0.2 us) into 250 pF. Leaves ts_tp (ns) and
* the response per fC, ts_g (mV/fC).
set trim_code = $ts_code
.include trim_code.ctl
tran 20n 2.4u
meas tran ts_vbase find v(out) at=0.18u

* FALSE OPERATING POINT
* Starting from the last code's operating point, ngspice reached a false one
* at some codes (OUT near 0 V, R2's string at +-16 V, ss_hot). Such a step is
* taken again from a reset, where source stepping and the shaper's nodeset
* find the real one.
if ts_vbase lt 0.2
  reset
  .include tempco.ctl
  alter cdet = 250p
  alter @itrim[pulse] = [ 0 3u 0.2u 1n 1n 9n 100u ]
  .include trim_code.ctl
  tran 20n 2.4u
  meas tran ts_vbase find v(out) at=0.18u
end

meas tran ts_vlow min v(out) from=0.2u to=2.4u
* OUT's extreme where its slope crosses zero, interpolated between time points
let ts_dout = deriv(v(out))
meas tran ts_tlow when ts_dout=0 rise=1 td=0.5u
let ts_tpv = (ts_tlow - 0.2e-6)*1e9
let ts_gv = 1000*(ts_vbase - ts_vlow)/30
set ts_tp = $&ts_tpv
set ts_g = $&ts_gv
let ts_runs = $ts_runs + 1
set ts_runs = $&ts_runs
