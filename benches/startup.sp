parcel-csa startup: the reference starts up on a 10 us supply ramp
* cgm_ref with bias_dist. The supply ramps from 0 to vdd in 10 us; IREF 50 us
* after the ramp ends, over its value at the operating point with the supply at
* vdd (the reference in its started state). The start-up's leak into the
* reference (F13) is the current of its two kick devices (xsu3 into the pair's
* gates, xsu4 into the cascode gate) at the end. A 1 ms ramp is run as well
* (the plan's budget: it starts on 10 us and 1 ms ramps).
vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
vss VSS 0 0
vmon MON_EN 0 0
vimon IMON 0 0.9
xref VDD VSS IREFC cgm_ref
vmeas IREF IREFC 0
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH bias_dist
.control
op
let iop = i(vmeas)
let vsup = v(vdd)
set vdd_final = $&vsup
set iref_op = $&iop
save i(vmeas) @m.xref.xsu3.msky130_fd_pr__nfet_01v8[id] @m.xref.xsu4.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u uic
meas tran iref_end find i(vmeas) at=60u
meas tran isu3 find @m.xref.xsu3.msky130_fd_pr__nfet_01v8[id] at=60u
meas tran isu4 find @m.xref.xsu4.msky130_fd_pr__nfet_01v8[id] at=60u
let iref_ratio = iref_end/$iref_op
let leak_na = 1e9*(abs(isu3) + abs(isu4))
let iref_ua = 1e6*$iref_op
print iref_ratio leak_na iref_ua
alter @vdd[pwl] = [ 0 0 1m $vdd_final ]
tran 1u 1.05m uic
meas tran iref_end_1ms find i(vmeas) at=1.05m
let ratio_1ms = iref_end_1ms/$iref_op
print ratio_1ms
.endc
.end
