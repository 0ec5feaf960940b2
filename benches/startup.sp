parcel-csa startup: the reference and the bias start on a 10 us supply ramp
vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
vss VSS 0 0
vmon MON_EN 0 0
vimon IMON 0 0.9
xref VDD VSS IREFC cgm_ref
vmeas IREF IREFC 0
* trim code 0: A0-A3 and U in, B0-B3 shorted
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR
+ VSS VSS VSS VSS VSS VDD VDD VDD VDD bias_dist
.control
set num_threads=1

* STARTED STATE
op
let iop = i(vmeas)
let vsup = v(vdd)
set vdd_final = $&vsup
set iref_op = $&iop
foreach node vbp vbpc vbn vbnc vref_pa vref_sh
  let vnode = v($node)
  set op_$node = $&vnode
end

* 10 US RAMP
* The start-up's leak into the reference is the current of its two kick
* devices, xsu3 into the pair's gates and xsu4 into the cascode gate.
save i(vmeas) @m.xref.xsu3.msky130_fd_pr__nfet_01v8[id] @m.xref.xsu4.msky130_fd_pr__nfet_01v8[id] v(vbp) v(vbpc) v(vbn) v(vbnc) v(vref_pa) v(vref_sh) v(por) v(vdd)
tran 20n 60u uic
meas tran iref_end find i(vmeas) at=60u
meas tran isu3 find @m.xref.xsu3.msky130_fd_pr__nfet_01v8[id] at=60u
meas tran isu4 find @m.xref.xsu4.msky130_fd_pr__nfet_01v8[id] at=60u
meas tran vbp_end find v(vbp) at=60u
meas tran vbpc_end find v(vbpc) at=60u
meas tran vbn_end find v(vbn) at=60u
meas tran vbnc_end find v(vbnc) at=60u
meas tran vref_pa_end find v(vref_pa) at=60u
meas tran vref_sh_end find v(vref_sh) at=60u
meas tran por_end find v(por) at=60u
let iref_ratio = iref_end/$iref_op
let leak_na = 1e9*(abs(isu3) + abs(isu4))
let iref_ua = 1e6*$iref_op
print iref_ratio leak_na iref_ua

* BIAS OUTPUTS 50 US AFTER THE RAMP
let vbp_dev_pct = 100*abs(vbp_end/$op_vbp - 1)
let vbpc_dev_pct = 100*abs(vbpc_end/$op_vbpc - 1)
let vbn_dev_pct = 100*abs(vbn_end/$op_vbn - 1)
let vbnc_dev_pct = 100*abs(vbnc_end/$op_vbnc - 1)
let vref_pa_dev_pct = 100*abs(vref_pa_end/$op_vref_pa - 1)
let vref_sh_dev_pct = 100*abs(vref_sh_end/$op_vref_sh - 1)
let bias_dev_pct = max(max(max(vbp_dev_pct, vbpc_dev_pct), max(vbn_dev_pct, vbnc_dev_pct)), max(vref_pa_dev_pct, vref_sh_dev_pct))
let por_held_v = por_end
print vbp_dev_pct vbpc_dev_pct vbn_dev_pct vbnc_dev_pct vref_pa_dev_pct vref_sh_dev_pct bias_dev_pct por_held_v

* POR RELEASE
* POR must still be high 50 us after the ramp and fall once the timer
* has run; its release is timed from the end of the ramp.
tran 1u 5m uic
meas tran por_fall when v(por)=$vdd_final/2 fall=1
let por_release_ms = 1e3*(por_fall - 10e-6)
print por_release_ms

* 1 MS RAMP
alter @vdd[pwl] = [ 0 0 1m $vdd_final ]
tran 1u 1.05m uic
meas tran iref_end_1ms find i(vmeas) at=1.05m
let ratio_1ms = iref_end_1ms/$iref_op
print ratio_1ms
.endc
.end
