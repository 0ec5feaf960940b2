parcel-csa curve_temp: input gm, crossover and phase margin from -40 to 85 C, constant-gm bias
* The channel as built, its loop closed through the probe vinj (0 V DC) as
* in the loop and gmtemp benches; seven temperatures in one run
* (inc/temp_sweep.ctl). curve_temp_fixed is the same run with a fixed bias.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH parcel_channel_open
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0
cdet IN VSS 250p
xrep_cc 0 0 sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5
.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/tempco.ctl
set lgout = out_pa
set lgfb = fb
.include inc/temp_sweep.ctl
.endc
.end
