* One step of the trim search: the peaking time at the code ts_code, from a
* 30 fC detector pulse (itrim, at 0.2 us) into 250 pF. The transient is
* state-checked (state_tran.ctl) and must show a response of at least 30 mV.
* Leaves ts_void (1 when no path gave a real state, and then no figure), ts_tp
* (ns) and the response per fC, ts_g (mV/fC).
set trim_code = $ts_code
.include trim_code.ctl
set st_step = 20n
set st_stop = 2.4u
set st_tag = "trim step at code $ts_code"
set sc_span = 0.03
.include state_tran.ctl
unset sc_span
set ts_void = 1
if $st_ok = 1
  set ts_void = 0
  meas tran ts_vbase find v(out) at=0.18u
  meas tran ts_vlow min v(out) from=0.2u to=2.4u
  * OUT's extreme where its slope crosses zero, interpolated between time points
  let ts_dout = deriv(v(out))
  meas tran ts_tlow when ts_dout=0 rise=1 td=0.5u
  let ts_tpv = (ts_tlow - 0.2e-6)*1e9
  let ts_gv = 1000*(ts_vbase - ts_vlow)/30
  set ts_tp = $&ts_tpv
  set ts_g = $&ts_gv
end
let ts_runs = $ts_runs + 1
set ts_runs = $&ts_runs
