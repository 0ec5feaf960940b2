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
cfix IN_T VSS 10p
cout_t OUT_T VSS 10p
.control
set chan = xd.xo
.include inc/trim_search.ctl
set chan = xt.xo
.include inc/tempco.ctl
* 50 ns steps: five times fewer than 10 ns, and the error at tt moved only
* from 0.040 to 0.063 % (row 3 %)
tran 50n 545u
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
.endc
.end
