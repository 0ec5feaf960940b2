parcel-csa power: idle supply power, test mode off
* Average supply current times vdd over a settled, idle stretch of a transient
* (not from .op: a failed operating point would pass silently).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/tempco.ctl
* state-checked (inc/state_tran.ctl): a false state draws another current
set st_step = 50n
set st_stop = 40u
set st_tag = "power transient"
.include inc/state_tran.ctl
if $st_ok = 1
  meas tran iavg avg i(vdd) from=20u to=40u
  meas tran vavg avg v(vdd) from=20u to=40u
  let supply_mw = -1000*iavg*vavg
  print supply_mw
end
.endc
.end
