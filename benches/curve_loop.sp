parcel-csa curve_loop: loop gain of the preamplifier against frequency at 10 pF and 250 pF
* The loop bench's probe and method (inc/loopgain.ctl): the whole channel in
* place, Middlebrook's double injection between OUT_PA and FB. Each detector
* capacitance writes |T| in dB and its phase in degrees, with the crossover
* (Hz), the phase margin (deg) and cdet (pF) as constant columns, for
* scripts/plot_loop.py.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH parcel_channel_open
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0
cdet IN VSS 10p
.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/tempco.ctl
set lgout = out_pa
set lgfb = fb

* 10 PF
alter cdet = 10p
.include inc/loopgain.ctl
let tdb = db(tlg)
let fc_col = 0*tdb + fcv
let pm_col = 0*tdb + pmv
let cdet_col = 0*tdb + 10
wrdata loop_10p.txt tdb tph fc_col pm_col cdet_col
let f = fcv/1e6
set fc10 = $&f
set pm10 = $&pmv

* 250 PF
alter cdet = 250p
.include inc/loopgain.ctl
let tdb = db(tlg)
let fc_col = 0*tdb + fcv
let pm_col = 0*tdb + pmv
let cdet_col = 0*tdb + 250
wrdata loop_250p.txt tdb tph fc_col pm_col cdet_col

let pm_10p_deg = $pm10
let crossover_10p_mhz = $fc10
let pm_250p_deg = pmv
let crossover_250p_mhz = fcv/1e6
print pm_10p_deg crossover_10p_mhz pm_250p_deg crossover_250p_mhz
.endc
.end
