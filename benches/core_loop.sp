parcel-csa core loop: phase margin of the drawn preamplifier's feedback loop
* The core alone, probed between OUT_PA and FB by Middlebrook's double
* injection, with cdet at IN. The bench biases it as bias_dist does (10 uA
* units into pFET diodes) and loads OUT_PA with the shaper's input network
* into the op-amp's virtual ground, so the loop sees the channel's loading.
.param cdet=250p
xcore VDD VSS IN FB OUT_PA TEST_IN PARK VREF_PA VBP VBPC VBN VBNC preamp_core
vdd VDD 0 {vdd}
vss VSS 0 0
cdet IN VSS {cdet}

* PROBE
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0

* BIAS
ibp VBP 0 10u
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
ibpc VBPC 0 10u
xrc VDD PC VSS sky130_fd_pr__res_high_po w=1 l=91
xbpc VBPC VBPC PC VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
vref VREF_PA 0 0.25
vbn VBN 0 0.6
vbnc VBNC 0 0.9
vpark PARK 0 {vdd}
vtst TSRC 0 0
rtst TEST_IN TSRC 50

* SHAPER INPUT NETWORK
* Cpz || Rpz and Rs into the op-amp's summing node, held at VREF_SH
xrpz OUT_PA X VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
xcpz OUT_PA X sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4
xrs X SUM VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.388
vsum SUM 0 0.57
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

.control
* res_xhigh_po temperature coefficient, as in inc/tempco.ctl
.include inc/rf_name.ctl
let tcx1 = -1.47e-3 - 5e-7*@vrs[dc]
foreach rxh xcore.{$rfname} xrpz xrs
  alter @b.{$rxh}.brbody[tc1] = tcx1
  alter @b.{$rxh}.brbody[tc2] = 2.7e-6
  alter @b.{$rxh}.brbody[dtemp] = 2
end
set lgout = out_pa
set lgfb = fb
.include inc/loopgain.ctl
let pm_deg = pmv
let crossover_mhz = fcv/1e6
print pm_deg crossover_mhz
.endc
.end
