parcel-csa loop: phase margin of the preamplifier's feedback loop
* The whole channel in place, the loop broken only between OUT_PA (stage 2's
* output, which also drives the shaper) and FB (Cf || Rf into IN): F1.
* Middlebrook's double injection keeps the loading on both sides:
*   voltage injection (vinj in series):  Tv = -v(OUT_PA)/v(FB)
*   current injection (iinj into FB):    Ti = i_a/i_b, i_a the part that flows
*                                        back into OUT_PA, i_b = 1 - i_a
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* (tests/loop_probe.sp checks this formula on a loop known in closed form).
* Phase margin at the last unity crossing of |T|. cdet comes from the row.
* The transient, with the loop closed (vinj at 0 V DC), gives OUT_PA's 10-90%
* rise for a 30 fC detector pulse (F8).
.param cdet=250p
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH parcel_channel_open
* the state check's holds (inc/state_hold.inc), released
xhold xch.xsh.sum xch.xsh.x xch.xsh.s1 xch.xsh.s2 xch.xsh.s3 xch.xsh.s4 xch.xsh.s5 xch.xsh.s6 xch.xsh.s7 xch.xsh.s8 xch.xsh.s9 state_hold
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0
cdet IN VSS {cdet}
idet IN VSS PULSE(0 3u 5u 1n 1n 9n 100u)
.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/trim_search.ctl
* the loop-gain sweeps solve the checked operating point's path
set st_ok = 0
if $trim_ok = 1
  set st_tag = "loop operating point"
  .include inc/state_op.ctl
end
if $st_ok = 1
  set lgout = out_pa
  set lgfb = fb
  .include inc/state_loopgain.ctl
  if $lg_ok = 1
    let pm_deg = pmv
    let crossover_mhz = fcv/1e6
    print pm_deg crossover_mhz
  end
  set st_step = 2n
  set st_stop = 9u
  set st_tag = "loop rise transient"
  .include inc/state_tran.ctl
end
if $st_ok = 1
  meas tran vb find v(out_pa) at=4.98u
  meas tran vt max v(out_pa) from=5u to=9u
  let v10 = vb + 0.1*(vt - vb)
  let v90 = vb + 0.9*(vt - vb)
  meas tran t10 when v(out_pa)=v10 rise=1
  meas tran t90 when v(out_pa)=v90 rise=1
  let rise_ns = (t90 - t10)*1e9
  print rise_ns
end
.endc
.end
