parcel-csa baseline: OUT and OUT_SH levels with 0, +10 and -10 nA at IN (F12, F3)
* A DC leak at IN moves OUT_PA by I*Rf and the shaper passes it at its DC gain.
* Prints the lowest OUT baseline and VDD less the highest OUT_SH baseline,
* and OUT_SH less VT with no leak, which shows how well bias_dist's divider
* follows the shaper's DC gain.
* A value outlives its operating point's plot only as a control variable.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
ileak IN VSS DC 0
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl
* Each leak's operating point is state-checked (inc/state_op.ctl). A state
* with no real operating point on any path gives no figure. gmin stepping
* comes first (st_gmin), since the gmin that source stepping leaves on every
* node held VREF_SH and VF mV under their rest in the second and third
* operating points, and OUT 12 to 17 mV off.
set st_gmin = 1
set bl_ok = $trim_ok
foreach st 0 1 2
  if $bl_ok = 1
    if $st = 0
      alter ileak dc = 0
    end
    if $st = 1
      alter ileak dc = 10e-9
    end
    if $st = 2
      alter ileak dc = -10e-9
    end
    set st_tag = "baseline at leak state $st"
    .include inc/state_op.ctl
    if $st_ok = 1
      let o = v(out)
      let s = v(xch.out_sh)
      let d = 1000*(v(xch.out_sh) - v(xch.xo.xbias.vt))
      set o{$st} = $&o
      set s{$st} = $&s
      set d{$st} = $&d
    else
      set bl_ok = 0
    end
  end
end
if $bl_ok = 1
  let vs = @vdd[dc]
  let outs = vector(3)
  let shs = vector(3)
  let outs[0] = $o0
  let outs[1] = $o1
  let outs[2] = $o2
  let shs[0] = $s0
  let shs[1] = $s1
  let shs[2] = $s2
  let out_min_v = vecmin(outs)
  let out_max_v = vecmax(outs)
  let outsh_margin_v = vs - vecmax(shs)
  let outsh_min_v = vecmin(shs)
  let outsh_vt_mv = $d0
  print out_min_v out_max_v outsh_margin_v outsh_min_v outsh_vt_mv
end
.endc
.end
