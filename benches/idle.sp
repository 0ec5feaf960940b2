parcel-csa idle: OUT over 300 ms with no stimulus, against the rows' operating point
* The rows read OUT's baseline from the channel's operating point. A transient
* at reltol 1e-5, abstol 1 fA and chgtol 1e-17 that starts from it, with
* nothing driven, shows whether that point is the channel's rest state at the
* filter nodes VF and VREF_SH, where the default abstol of 1 pA would hide a
* leak. Its operating points are found by gmin stepping (st_gmin):
* after source stepping, ngspice keeps gmin (1e-12 S) from every node to
* ground, which on the filters' GOhm elements held VREF_SH 5.8 mV under its
* tap and VF 2.6 mV under VREF_PA at tt, OUT 10 to 14 mV off. Figures: OUT's
* largest distance from its operating point over the 300 ms (mV), its
* distance at 300 ms, and VREF_SH - TAP and VF - VREF_PA at 300 ms (mV).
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
.include inc/trim_search.ctl
set id_ok = 0
if $trim_ok = 1
  option reltol=1e-5 abstol=1e-15 chgtol=1e-17
  set st_gmin = 1
  set st_tag = "idle operating point"
  .include inc/state_op.ctl
  if $st_ok = 1
    let id_o = v(out)
    set id_out0 = $&id_o
    set st_step = 1m
    set st_stop = 300m
    set st_tag = "idle transient"
    .include inc/state_tran.ctl
    if $st_ok = 1
      set id_ok = 1
    end
  end
end
if $id_ok = 1
  let od = 1000*abs(v(out) - $id_out0)
  meas tran out_drift_mv max od from=0 to=300m
  meas tran out_end_mv find od at=300m
  let dsh = 1000*(v(xch.xo.vref_sh) - v(xch.xo.xbias.tap))
  let dvf = 1000*(v(xch.xo.vf) - v(xch.xo.vref_pa))
  meas tran vsh_offset_mv find dsh at=300m
  meas tran vf_offset_mv find dvf at=300m
  print out_drift_mv out_end_mv vsh_offset_mv vf_offset_mv
end
.endc
.end
