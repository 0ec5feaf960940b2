parcel-csa mc: one mismatch sample against the same run's mismatch-free channel
* By the specification: the sample holds (1) if the preamp tail current is
* within mc_ibias_tol and the gain (30 fC into 250 pF, over 30) within
* mc_gain_tol of the mismatch-free values, and the phase margin (the loop
* bench's probe, between OUT_PA and FB) is at least mc_pm_min_deg at both
* 10 pF and 250 pF; else 0. Mismatch-free: alterparam mc_mm_switch=0 and reset;
* the sample keeps its draw across reset. Each state runs at the trim code of
* its own search, as the channel's calibration would set it, and takes its
* gain from that search's 30 fC transient at the chosen code. A state with no
* real operating point (inc/state_op.ctl) voids the sample: no figure. The tolerances
* come from the corner's parameters: a corner without them fails.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH parcel_channel_open
* the state check's holds (inc/state_hold.inc), released
xhold xch.xsh.sum xch.xsh.x xch.xsh.s1 xch.xsh.s2 xch.xsh.s3 xch.xsh.s4 xch.xsh.s5 xch.xsh.s6 xch.xsh.s7 xch.xsh.s8 xch.xsh.s9 state_hold
vinj FB OUT_PA DC 0 AC 1
iinj 0 FB DC 0 AC 0
cdet IN VSS 250p
vtoli toli 0 {mc_ibias_tol}
rtoli toli 0 1meg
vtolg tolg 0 {mc_gain_tol}
rtolg tolg 0 1meg
vpmmin pmmin 0 {mc_pm_min_deg}
rpmmin pmmin 0 1meg
.control
set chan = xch
set sc_out = out
set sc_outsh = out_sh
set lgout = out_pa
set lgfb = fb
set lg_coarse
let vsup = @vdd[dc]
set vsupply = $&vsup

* MISMATCH-FREE CHANNEL, trimmed by its own search
alterparam mc_mm_switch=0
reset
.include inc/trim_search.ctl
set nom_code = $trim_code
.include inc/mc_state.ctl
set nom_ok = $st_ok
if $nom_ok = 1
  set nom_itail = $st_itail
  set nom_gain = $st_gain
  set nom_pm10 = $st_pm10
  set nom_pm250 = $st_pm250
end

* SAMPLE
* trimmed again, from the mismatch-free code and the slope that search found
set trim_start = $trim_code
if $?trim_slope_found
  set trim_slope = $trim_slope_found
end
alterparam mc_mm_switch=1
reset
.include inc/trim_search.ctl
.include inc/mc_state.ctl
set both_ok = 0
if $nom_ok = 1
  if $st_ok = 1
    set both_ok = 1
  end
end
if $both_ok = 0
  echo mc: no real state in the mismatch-free channel or the sample, no figure
end
if $both_ok = 1
  op
  let toli = v(toli)
  let tolg = v(tolg)
  let pmmin = v(pmmin)
  let dev_ibias_pct = 100*abs($st_itail/$nom_itail - 1)
  let dev_gain_pct = 100*abs($st_gain/$nom_gain - 1)
  let pm10_deg = $st_pm10
  let pm250_deg = $st_pm250
  let pm_min_deg = pm10_deg
  if pm250_deg < pm10_deg
    let pm_min_deg = pm250_deg
  end
  let holds = 0
  if dev_ibias_pct <= 100*toli
    if dev_gain_pct <= 100*tolg
      if pm_min_deg >= pmmin
        let holds = 1
      end
    end
  end
  let nom_pm_min_deg = $nom_pm10
  if $nom_pm250 < $nom_pm10
    let nom_pm_min_deg = $nom_pm250
  end
  let nom_trim_code = $nom_code
  let sample_trim_code = $trim_code
  print holds dev_ibias_pct dev_gain_pct sample_trim_code pm_min_deg nom_pm_min_deg nom_trim_code
end
.endc
.end
