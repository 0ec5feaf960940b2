parcel-csa powerup: OUT 10 ms after a 10 us supply ramp, against its operating point
.include ../cells/parcel_channel.spice
.include inc/detector_mode.inc
vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
vss VSS 0 0
vimon IMON 0 0.9
cout OUT VSS 10p
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
xch VDD VSS IN OUT TEST_EN TEST_IN IMON parcel_channel
cdet IN VSS 250p
.control
set num_threads=1
set chan = xch.xo
.include inc/tempco.ctl

* OPERATING POINT
op
let vsup = v(vdd)
let vout = v(out)
set vdd_final = $&vsup
set out_op = $&vout

* RAMP FROM 0 V
* The ramp is run at two maximum steps, and the figure is the worse of the two.
save v(out) v(xch.xo.por) v(xch.xo.vf) v(xch.xo.vref_pa) v(xch.xo.vref_sh) v(xch.xo.xbias.tap)
foreach tmax 2u 1u
  tran 1u 10.01m 0 $tmax uic
  meas tran out_end find v(out) at=10.01m
  let out_err = 1e3*abs(out_end - $out_op)
  set out_err_$tmax = $&out_err
end
meas tran por_fall when v(xch.xo.por)=$vdd_final/2 fall=1
meas tran out_5ms find v(out) at=5.01m
meas tran vf_end find v(xch.xo.vf) at=10.01m
meas tran vpa_end find v(xch.xo.vref_pa) at=10.01m
meas tran vsh_end find v(xch.xo.vref_sh) at=10.01m
meas tran tap_end find v(xch.xo.xbias.tap) at=10.01m
let por_release_ms = 1e3*(por_fall - 10e-6)
let out_err_5ms_mv = 1e3*abs(out_5ms - $out_op)
let out_err_2us_mv = $out_err_2u
let out_err_1us_mv = $out_err_1u
let out_err_mv = max(out_err_2us_mv, out_err_1us_mv)
let vf_offset_uv = 1e6*(vf_end - vpa_end)
let vsh_offset_uv = 1e6*(vsh_end - tap_end)
print por_release_ms out_err_5ms_mv out_err_2us_mv out_err_1us_mv out_err_mv vf_offset_uv vsh_offset_uv
.endc
.end
