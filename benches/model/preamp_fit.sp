parcel-csa model fit: the preamplifier's transfer, noise gain and input noise
* Whole channel, FB joined to OUT_PA, at two detector capacitances: ac with
* iin gives the transimpedance to OUT_PA, and .noise at OUT_PA referred to iin
* gives the input noise current, at the trim code on the fixture's TRIM pins
* (trim_b0..trim_b4). res_xhigh_po makes no noise here, so the model adds Rf's
* 4kT/R itself, from Rf's replica.
.include ../../cells/parcel_channel.spice
.include ../inc/fixture.inc
.include ../inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA OUT_PA OUT_SH OUT_SH parcel_channel_open
cdet IN VSS 250p
iin IN VSS DC 0 AC 1

* Rf's replica: its R at this corner, with the tempco restored
xrep_rf nrep_rf 0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.5
vrep_rf nrep_rf 0 0.1

.control
set num_threads=1
set chan = xch
.include ../inc/tempco.ctl
alter @b.xrep_rf.brbody[tc1] = tcx1
alter @b.xrep_rf.brbody[tc2] = 2.7e-6
alter @b.xrep_rf.brbody[dtemp] = 2
op
let half = v(vdd)/2
let trim_code = (v(trim0) gt half) + 2*(v(trim1) gt half) + 4*(v(trim2) gt half) + 8*(v(trim3) gt half) - 16*(v(trim4) gt half)
let rf_ohm = 0.1/abs(i(vrep_rf))
let out_pa_v = v(out_pa)
print trim_code rf_ohm out_pa_v > preamp_op.txt

* CDET 250 PF
ac dec 20 100 100meg
wrdata transimpedance_250p.txt v(out_pa)
noise v(out_pa) iin dec 20 100 100meg
setplot previous
wrdata input_noise_250p.txt inoise_spectrum

* CDET 10 PF
alter cdet = 10p
ac dec 20 100 100meg
wrdata transimpedance_10p.txt v(out_pa)
noise v(out_pa) iin dec 20 100 100meg
setplot previous
wrdata input_noise_10p.txt inoise_spectrum
.endc
.end
