* One step of the trim search: the peaking time at the code ts_code, from a
* 30 fC detector pulse (itrim, at 0.2 us) into 250 pF. Leaves ts_tp (ns).
set trim_code = $ts_code
alterparam trim_pulse = 3u
.include trim_code.ctl
alter cdet = 250p
tran 10n 2.4u
meas tran ts_vlow min v(out) from=0.2u to=2.4u
* OUT's extreme where its slope crosses zero, interpolated between time points
let ts_dout = deriv(v(out))
meas tran ts_tlow when ts_dout=0 rise=1 td=0.5u
let ts_tpv = (ts_tlow - 0.2e-6)*1e9
set ts_tp = $&ts_tpv
let ts_runs = $ts_runs + 1
set ts_runs = $&ts_runs
