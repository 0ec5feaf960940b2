parcel-csa rftemp: Rf against the kit's temperature coefficient at -40, 27 and 85 C
* The core alone, with IN and FB held 0.1 V apart: the current into FB flows
* through Rf only. After the restore of inc/tempco.ctl, R(T)/R(25 C) must
* follow 1 + tc1 (T - 25) + tc2 (T - 25)^2 of the kit's model card.
xcore VDD VSS IN FB OUT_PA TEST_IN PARK VREF_PA VBP VBPC VBN VBNC preamp_core
vdd VDD 0 {vdd}
vss VSS 0 0
vin IN 0 0.25
vfb FB 0 0.35
vout OUT_PA 0 0.25
vtst TEST_IN 0 0
vpark PARK 0 {vdd}
vref VREF_PA 0 0.25
vbp VBP 0 {vdd - 1.0}
vbpc VBPC 0 {vdd - 1.3}
vbn VBN 0 0.6
vbnc VBNC 0 0.9
* the corner's res_xhigh_po sheet resistance
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
.control
.include inc/rf_name.ctl
let tcx1 = -1.47e-3 - 5e-7*@vrs[dc]
alter @b.xcore.{$rfname}.brbody[tc1] = tcx1
alter @b.xcore.{$rfname}.brbody[tc2] = 2.7e-6
alter @b.xcore.{$rfname}.brbody[dtemp] = 2

* REFERENCE AT 25 C
set temp = 25
op
let r = 0.1/abs(i(vfb))
set r25 = $&r

* THREE TEMPERATURES
* values cross analyses as control variables
set temp = -40
op
let r = 0.1/abs(i(vfb))
set rcold = $&r
set temp = 27
op
let r = 0.1/abs(i(vfb))
set rroom = $&r
set temp = 85
op
let tc1 = -1.47e-3 - 5e-7*@vrs[dc]
let rt = vector(3)
let rt[0] = $rcold
let rt[1] = $rroom
let rt[2] = 0.1/abs(i(vfb))
let dt = vector(3)
let dt[0] = -65
let dt[1] = 2
let dt[2] = 60
let kit = 1 + tc1*dt + 2.7e-6*dt*dt
let err = abs(rt/$r25/kit - 1)
let rf_tc_err_pct = 100*vecmax(err)
let rf_cold_mohm = rt[0]/1e6
let rf_mohm = rt[1]/1e6
let rf_hot_mohm = rt[2]/1e6
print rf_tc_err_pct rf_cold_mohm rf_mohm rf_hot_mohm
.endc
.end
