parcel-csa noise: ENC of the channel, 250 pF detector, 1 us peaking
* rms output noise at OUT from .noise, integrated over 1 Hz to 100 MHz (all of
* it), divided by the response per electron from a 30 fC transient of the same
* deck. Every noise source counts. res_xhigh_po's body makes no noise in
* ngspice (F15, tool notes), so for each res_xhigh_po this bench adds 4kT/R
* across it: a replica of the same size gives R at this corner, a plain
* resistor of that R makes 4kT/R, and a current-controlled source copies that
* noise current across the device (no DC current flows: the resistor sits
* at 0 V): inc/xhigh_noise.inc. Rf lies between IN and FB (the channel is
* used here with FB joined to OUT_PA); the shaper's Rpz and R2 segments
* inside it. The channel runs at the trim code that its own search finds
* (inc/trim_search.ctl). noise_shares.py then sorts the contributions by
* block (F5, F6, F15).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 FB FB OUT_SH OUT_SH parcel_channel_open
* the state check's holds (inc/state_hold.inc), released
xhold xch.xsh.sum xch.xsh.x xch.xsh.s1 xch.xsh.s2 xch.xsh.s3 xch.xsh.s4 xch.xsh.s5 xch.xsh.s6 xch.xsh.s7 xch.xsh.s8 xch.xsh.s9 state_hold
cdet IN VSS 250p
* 30 fC: 3 uA for 10 ns drawn out of IN at 5 us; AC 1 makes it the noise input
idet IN VSS DC 0 AC 1 PULSE(0 3u 5u 1n 1n 9n 100u)
.include inc/xhigh_noise.inc
.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
.include inc/trim_search.ctl
foreach rxh xrep_rf xrep_rs xrep_rpz xrep_r2_a0 xrep_r2_a1 xrep_r2_a2 xrep_r2_a3 xrep_r2_u xrep_r2_b0 xrep_r2_b1 xrep_r2_b2 xrep_r2_b3 xrep_r2
  alter @b.{$rxh}.brbody[tc1] = tcx1
  alter @b.{$rxh}.brbody[tc2] = 2.7e-6
  alter @b.{$rxh}.brbody[dtemp] = 2
end
* The operating point is state-checked, and .noise and the transient solve
* it on the same path (inc/state_op.ctl); a run with no real state prints
* no figure.
set st_ok = 0
if $trim_ok = 1
  set st_tag = "noise operating point"
  .include inc/state_op.ctl
end
if $st_ok = 1
  .include inc/xhigh_noise.ctl
  * The integrated noise is the current plot after noise, and the operating
  * point that noise kept lies two plots back; it is state-checked, and
  * retaken on the paths of inc/state_loopgain.ctl.
  set nz_ok = 0
  foreach nz_path 1 2 3
    if $nz_ok = 0
      if $nz_path = 2
        option noopiter srcsteps=1 gminsteps=0
      end
      if $nz_path = 3
        set st_srcsteps = 1
        .include inc/state_held.ctl
      end
      noise v(out) idet dec 20 1 100meg 1
      set nz_plot = $curplot
      setplot previous
      setplot previous
      .include inc/state_check.ctl
      set nz_ok = $sc_ok
      setplot $nz_plot
      if $nz_ok = 1
        echo state: noise analysis taken on path $nz_path
      end
    end
  end
  set st_ok = $nz_ok
end
if $st_ok = 0
  echo state: the operating point of the noise analysis failed the state check
end
if $st_ok = 1
  print all > noise_contrib.txt
  set onz = $&onoise_total
  set st_step = 10n
  set st_stop = 15u
  set st_tag = "noise transient"
  set sc_span = 0.03
  .include inc/state_tran.ctl
end
if $st_ok = 1
  meas tran vbase find v(out) at=4.98u
  meas tran vlow min v(out) from=5u to=15u
  let resp_per_e = (vbase - vlow)/(30e-15/1.602176634e-19)
  let enc_e = $onz/resp_per_e
  let rf_mohm = $rf_ohm/1e6
  print enc_e rf_mohm
  print resp_per_e > noise_gain.txt
end
.endc
.end
