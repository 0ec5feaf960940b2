parcel-csa shaper loop: phase margin of the shaper op-amp's feedback loop
* The whole channel with the preamplifier's loop closed (FB joined to OUT_PA),
* 250 pF at IN, the buffer and the 10 pF on OUT in place. The op-amp's loop is
* broken only between OUT_SH and FB_SH, the far end of R2 || C2, and the Miller
* loop stays closed. Phase margin at the last unity crossing.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA OUT_PA OUT_SH FB_SH parcel_channel_open
* the state check's holds (inc/state_hold.inc), released
xhold xch.xsh.sum xch.xsh.x xch.xsh.s1 xch.xsh.s2 xch.xsh.s3 xch.xsh.s4 xch.xsh.s5 xch.xsh.s6 xch.xsh.s7 xch.xsh.s8 xch.xsh.s9 state_hold
cdet IN VSS 250p

* MIDDLEBROOK PROBE
vinj FB_SH OUT_SH DC 0 AC 1
iinj 0 FB_SH DC 0 AC 0

.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/trim_search.ctl
* the loop-gain sweeps solve the checked operating point's path
set st_ok = 0
if $trim_ok = 1
  set st_tag = "shaper loop operating point"
  .include inc/state_op.ctl
end
if $st_ok = 1
  set lgout = out_sh
  set lgfb = fb_sh
  .include inc/state_loopgain.ctl
  if $lg_ok = 1
    let pm_deg = pmv
    let crossover_mhz = fcv/1e6
    print pm_deg crossover_mhz
  end
end
.endc
.end
