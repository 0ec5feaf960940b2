parcel-csa curve_temp_fixed: input gm, crossover and phase margin from -40 to 85 C, fixed bias
* curve_temp with bias_dist fed from an ideal current of zero temperature
* coefficient in place of the constant-gm reference (inc/fixed_bias.inc). The
* current is the reference's own IREF at 27 C at this corner, read in the same
* run from a cgm_ref whose output is held at bias_dist's IREF voltage.
.include ../cells/parcel_channel.spice
.include inc/fixed_bias.inc
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH IREF parcel_channel_fixed
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0
cdet IN VSS 250p
xrep_cc 0 0 sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5

* FIXED BIAS
* 10 uA until the reference has been read
ifix IREF VSS DC 10u

* REFERENCE
xref VDD VSS IREF_REF cgm_ref
vmeas IREF_REF HOLD 0
ehold HOLD 0 IREF 0 1

.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/tempco.ctl
set lgout = out_pa
set lgfb = fb

* IREF AT 27 C
* read twice, because bias_dist's IREF voltage moves a little with the current
set temp = 27
op
let iref = abs(i(vmeas))
alter @ifix[dc] = iref
op
let iref = abs(i(vmeas))
alter @ifix[dc] = iref
let iref_ua = 1e6*iref
print iref_ua

.include inc/temp_sweep.ctl
.endc
.end
