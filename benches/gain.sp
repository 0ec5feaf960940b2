parcel-csa gain: response to a 30 fC detector pulse into 250 pF, over 30
* Response by the specification: OUT's largest excursion from its value just
* before the pulse (OUT falls for signal), 10 pF on OUT (inc/gain_pulse.ctl). The channel runs at
* the trim code that its own search finds (inc/trim_search.ctl). The same run
* gives the pulse shape (F14): the peaking time, from the pulse to OUT's
* extreme, and the pole-zero residue, OUT's largest excursion past its
* baseline (upwards) after the peak, over the peak (0 when OUT never crosses
* its baseline). The transient is state-checked (inc/state_tran.ctl), and a
* run with no real state prints no figure.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
* 30 fC: 3 uA for 10 ns (1 ns edges, 9 ns flat), drawn out of IN at 5 us
idet IN VSS PULSE(0 3u 5u 1n 1n 9n 100u)
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl
set st_ok = 0
if $trim_ok = 1
  set st_step = 10n
  set st_stop = 25u
  set st_tag = "gain transient"
  set sc_span = 0.03
  .include inc/state_tran.ctl
end
if $st_ok = 1
  .include inc/gain_pulse.ctl
  meas tran vhigh max v(out) from=$&tlow to=25u
  let mv_per_fc = gp_mv_per_fc
  let tpeak_ns = gp_tpeak_ns
  let past = vhigh - vbase
  let undershoot_pct = 100*(past + abs(past))/2/(vbase - vlow)
  print mv_per_fc tpeak_ns undershoot_pct
  * the waveforms of the datasheet's typical plot (make typical)
  wrdata typical_wave.txt v(xch.out_pa) v(xch.out_sh) v(out)
end
.endc
.end
