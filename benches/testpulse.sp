parcel-csa testpulse: test-pulse response predicting the detector response
* Two copies of the channel in one run: xd takes detector pulses into 250 pF,
* xt takes test pulses by the protocol with the tester fixture's 10 pF at IN.
* k = detector / test response at 30 fC; the error is the largest
* |k * test(Q) / detector(Q) - 1| over 3..120 fC, in %.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
.include inc/detector_train.inc
.include inc/test_train.inc
xd VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
cdet IN VSS 250p
xt VDD VSS IN_T OUT_T TEST_EN_T TEST_IN_T IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xd.xo.xsh.sum xd.xo.xsh.x xd.xo.xsh.s1 xd.xo.xsh.s2 xd.xo.xsh.s3 xd.xo.xsh.s4 xd.xo.xsh.s5 xd.xo.xsh.s6 xd.xo.xsh.s7 xd.xo.xsh.s8 xd.xo.xsh.s9 state_hold
xhold2 xt.xo.xsh.sum xt.xo.xsh.x xt.xo.xsh.s1 xt.xo.xsh.s2 xt.xo.xsh.s3 xt.xo.xsh.s4 xt.xo.xsh.s5 xt.xo.xsh.s6 xt.xo.xsh.s7 xt.xo.xsh.s8 xt.xo.xsh.s9 state_hold
cfix IN_T VSS 10p
cout_t OUT_T VSS 10p
.control
set chan = xd.xo
set sc_out = out
set sc_outsh = xd.out_sh
.include inc/trim_search.ctl
set chan = xt.xo
.include inc/tempco.ctl
set st_ok = 0
if $trim_ok = 1
  * both channels state-checked
  set chan = xd.xo
  set sc_chan2 = xt.xo
  set sc_out2 = out_t
  set sc_outsh2 = xt.out_sh
  * 50 ns steps: five times fewer than 10 ns, and the error at tt moved only
  * from 0.040 to 0.063 % (row 3 %)
  set st_step = 50n
  set st_stop = 545u
  set st_tag = "testpulse transient"
  set sc_span = 0.1
  .include inc/state_tran.ctl
end
if $st_ok = 1
  .include inc/train_charges.ctl
  let tfirst = 5e-6
  let tstep = 15e-6
  set outnode = out
  .include inc/train.ctl
  let rdet = resp
  let tfirst = 52e-6
  let tstep = 60e-6
  set outnode = out_t
  .include inc/train.ctl
  let rtst = resp
  let kcal = rdet[4]/rtst[4]
  let err = abs(kcal*rtst/rdet - 1)
  let error_pct = 100*vecmax(err)
  let test_mv_per_fc = 1000*rtst[4]/30
  print error_pct kcal test_mv_per_fc
end
.endc
.end
