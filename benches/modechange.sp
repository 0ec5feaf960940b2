parcel-csa modechange: OUT's move when test mode is entered and left (F10)
* Tester fixture (10 pF at IN), TEST_IN held at 0 V by the tester through 50 ohm
* as the protocol asks; TEST_EN rises at 5 us and falls at 35 us (1 ns edges).
* The figure is OUT's largest move from its baseline in the 30 us after each
* edge, over the response to a 1 fC detector pulse into the same fixture (70 us).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cfix IN VSS 10p
vtst TSRC 0 0
rtst TEST_IN TSRC 50
vten TEST_EN 0 PULSE(0 {vdd} 5u 1n 1n 30u 200u)
* 1 fC: 0.1 uA for 10 ns drawn out of IN
idet IN VSS PULSE(0 0.1u 70u 1n 1n 9n 200u)
.control
set chan = xch.xo
.include inc/tempco.ctl
set sc_out = out
set sc_outsh = xch.out_sh
set st_step = 10n
set st_stop = 85u
set st_tag = "mode-change transient"
.include inc/state_tran.ctl
if $st_ok = 1
  meas tran vb0 find v(out) at=4.98u
  meas tran up1 max v(out) from=5u to=35u
  meas tran dn1 min v(out) from=5u to=35u
  meas tran vb1 find v(out) at=34.98u
  meas tran up2 max v(out) from=35u to=65u
  meas tran dn2 min v(out) from=35u to=65u
  meas tran vb2 find v(out) at=69.98u
  meas tran low3 min v(out) from=70u to=85u
  let m1 = abs(up1 - vb0)
  let m2 = abs(vb0 - dn1)
  let m3 = abs(up2 - vb1)
  let m4 = abs(vb1 - dn2)
  let mm = vector(4)
  let mm[0] = m1
  let mm[1] = m2
  let mm[2] = m3
  let mm[3] = m4
  let resp1 = vb2 - low3
  let move_mv = 1000*vecmax(mm)
  let ratio = vecmax(mm)/resp1
  print ratio move_mv
end
.endc
.end
