parcel-csa powerup: OUT 10 ms after a 10 us supply ramp, against its operating point
.include ../cells/parcel_channel.spice
.include inc/detector_mode.inc
vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
vss VSS 0 0
vimon IMON 0 0.9
cout OUT VSS 10p
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
.include inc/trim_pins.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
cdet IN VSS 250p
* VF and VREF_SH hang on GOhm: at the default abstol of 1 pA their operating
* point is only defined to a few mV, so this deck asks for 1 fA.
.option abstol=1e-15
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
let vsup = @vdd[dc]
set vdd_final = $&vsup

* RAMP FROM 0 V
* Each ramp starts from a reset circuit, because a transient with uic takes
* the state an earlier analysis left behind. The figure is the worse of two
* maximum steps. The state the ramp ends in is checked (inc/state_check.ctl
* on its last point): at ff_cold a ramp by the trapezoidal rule once ended on
* a false solution of the resistor models, with SUM at 2.16 V and OUT at 0 V,
* so a failing ramp is taken again by gear, then with a fifth of the step.
set pu_ok = 1
set sc_tail
foreach tmax 1u 2u
  set st_ok = 0
  foreach st_path 1 2 3
    if $st_ok = 0
      reset
      .include inc/tempco.ctl
      set pu_tmax = $tmax
      if $st_path = 1
        option method=trap
      else
        option method=gear
      end
      if $st_path = 3
        let pu_t = $tmax/5
        set pu_tmax = $&pu_t
      end
      tran 1u 10.01m 0 $pu_tmax uic
      .include inc/state_check.ctl
      set st_ok = $sc_ok
      if $st_ok = 1
        echo state: powerup ramp at $tmax taken on path $st_path
        meas tran out_end find v(out) at=10.01m
        set out_end_$tmax = $&out_end
      end
    end
  end
  if $st_ok = 0
    echo state: powerup ramp at $tmax voided, no real state on paths 1 to 3
    set pu_ok = 0
  end
end
unset sc_tail
option method=trap
meas tran por_fall when v(xch.xo.por)=$vdd_final/2 fall=1
meas tran out_5ms find v(out) at=5.01m
meas tran vf_end find v(xch.xo.vf) at=10.01m
meas tran vpa_end find v(xch.xo.vref_pa) at=10.01m
meas tran vsh_end find v(xch.xo.vref_sh) at=10.01m
meas tran tap_end find v(xch.xo.xbias.tap) at=10.01m
let por_release_ms = 1e3*(por_fall - 10e-6)
let vf_offset_uv = 1e6*(vf_end - vpa_end)
let vsh_offset_uv = 1e6*(vsh_end - tap_end)
set out_5ms_v = $&out_5ms
set por_ms = $&por_release_ms
set vf_uv = $&vf_offset_uv
set vsh_uv = $&vsh_offset_uv

* OPERATING POINT
* by ngspice's default path, which starts from Newton iterations, and
* state-checked without a retake: inc/state_op.ctl's paths solve by source
* stepping, which put this deck's GOhm nodes at another state, 7 to 20 mV
* away at OUT
op
.include inc/state_check.ctl
set st_ok = $sc_ok
if $st_ok = 0
  echo state: powerup operating point voided
end
if $pu_ok = 0
  set st_ok = 0
end
if $st_ok = 1
  let out_op = v(out)
  let out_err_5ms_mv = 1e3*abs($out_5ms_v - out_op)
  let out_err_2us_mv = 1e3*abs($out_end_2u - out_op)
  let out_err_1us_mv = 1e3*abs($out_end_1u - out_op)
  let out_err_mv = max(out_err_2us_mv, out_err_1us_mv)
  let por_release_ms = $por_ms
  let vf_offset_uv = $vf_uv
  let vsh_offset_uv = $vsh_uv
  print por_release_ms out_err_5ms_mv out_err_2us_mv out_err_1us_mv out_err_mv vf_offset_uv vsh_offset_uv
end
.endc
.end
