parcel-csa gaincodes: the gain deck's transient at codes -12 to -8
* The codes around the slow, hot corner's trimmed one, where the false
* operating points of the resistor models were met. Each code's 30 fC
* transient is state-checked (inc/state_tran.ctl); the bench counts the codes
* that gave a real state and prints each code's response per fC and peaking.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
idet IN VSS PULSE(0 3u 5u 1n 1n 9n 100u)
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
set taken = 0
foreach code -12 -11 -10 -9 -8
  reset
  .include inc/tempco.ctl
  set trim_code = $code
  .include inc/trim_code.ctl
  set st_step = 10n
  set st_stop = 25u
  set st_tag = "gain transient at code $code"
  set sc_span = 0.03
  .include inc/state_tran.ctl
  if $st_ok = 1
    .include inc/gain_pulse.ctl
    echo gaincodes: code $code path $st_path $&gp_mv_per_fc mV/fC $&gp_tpeak_ns ns
    let n = $taken + 1
    set taken = $&n
  end
end
let codes_taken = $taken
print codes_taken
.endc
.end
