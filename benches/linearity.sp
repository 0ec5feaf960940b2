parcel-csa linearity: INL over 3 to 120 fC into 250 pF
* Nine detector charges; least-squares line with intercept through the
* responses against charge; the largest residual over the 120 fC response.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
.include inc/detector_train.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl
set st_ok = 0
if $trim_ok = 1
  * 50 ns steps, as in the testpulse bench: at ff_hot the INL moved from 0.0215
  * to 0.0192 % against 10 ns (row 1 %)
  set st_step = 50n
  set st_stop = 137u
  set st_tag = "linearity transient"
  set sc_span = 0.1
  .include inc/state_tran.ctl
end
if $st_ok = 1
  .include inc/train_charges.ctl
  let tfirst = 5e-6
  let tstep = 15e-6
  set outnode = out
  .include inc/train.ctl
  let mx = mean(qfc)
  let my = mean(resp)
  let slope = (mean(qfc*resp) - mx*my)/(mean(qfc*qfc) - mx*mx)
  let icpt = my - slope*mx
  let resid = resp - (slope*qfc + icpt)
  let inl_pct = 100*vecmax(abs(resid))/resp[8]
  let mv_per_fc_fit = 1000*slope
  print inl_pct mv_per_fc_fit
end
.endc
.end
