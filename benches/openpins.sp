parcel-csa openpins: TEST_EN and TRIM0..TRIM4 left open or weakly driven
* The channel's own pull-downs must hold each digital pin low, so that an
* undriven channel is in detector mode at code 0 with the same gain and
* baseline as with the pins driven low. Its own deck, because an undefined pin
* can leave other circuits in a false operating point. Each pin reaches the
* tester through rdrv (to vdrv) and a relay srel (to vrel):
*   driven low      rdrv 1 ohm to 0 V
*   driven high     rdrv 1 ohm to vdd, for the pull-down current
*   open            rdrv 1e15 ohm
*   weakly driven   rdrv 1 GOhm to vdd/2
*   released        open, the relay holding the pins at vdd, then vdd/2, in
*                   the operating point and letting go at 5 ns
* In the driven-low, open and weakly driven states a 30 fC detector pulse
* into 250 pF gives the response; the operating point gives OUT's baseline.
.include ../cells/parcel_channel.spice
vdd VDD 0 {vdd}
vss VSS 0 0
vimon IMON 0 0.9
cout OUT VSS 10p
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
vtst TSRC 0 0
rtst TEST_IN TSRC 50
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
cdet IN VSS 250p
idet IN VSS PULSE(0 3u 0.2u 1n 1n 9n 100u)
.option gminsteps=0 noopiter

* TESTER
.param r_drv=1 v_drv=0 rel_on=0 rel_v=0
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e15
vdrv PDRV 0 {v_drv*vdd}
vrel PREL 0 {rel_v*vdd}
vrelay RELAY 0 PWL(0 {rel_on} 5n {rel_on} 6n 0)
rdrv_en TEST_EN PDRV {r_drv}
rdrv_t0 TRIM0 PDRV {r_drv}
rdrv_t1 TRIM1 PDRV {r_drv}
rdrv_t2 TRIM2 PDRV {r_drv}
rdrv_t3 TRIM3 PDRV {r_drv}
rdrv_t4 TRIM4 PDRV {r_drv}
srel_en TEST_EN PREL RELAY 0 relay
srel_t0 TRIM0 PREL RELAY 0 relay
srel_t1 TRIM1 PREL RELAY 0 relay
srel_t2 TRIM2 PREL RELAY 0 relay
srel_t3 TRIM3 PREL RELAY 0 relay
srel_t4 TRIM4 PREL RELAY 0 relay

.control
set chan = xch.xo
let vsup = @vdd[dc]
set vsupply = $&vsup

* DRIVEN HIGH: the pull-down current
alterparam r_drv = 1
alterparam v_drv = 1
reset
op
let pd = 1e6*abs(i(vdrv))/6
set pd_ua = $&pd

* DRIVEN LOW, OPEN, WEAKLY DRIVEN
set pins_high = 0
set test_mode = 0
* states 1, 2, 3
foreach state 1 2 3
  if $state = 1
    alterparam r_drv = 1
    alterparam v_drv = 0
  end
  if $state = 2
    alterparam r_drv = 1e15
    alterparam v_drv = 0
  end
  if $state = 3
    alterparam r_drv = 1e9
    alterparam v_drv = 0.5
  end
  reset
  .include inc/tempco.ctl
  tran 10n 2.4u
  meas tran vbase find v(out) at=0.18u
  meas tran vlow min v(out) from=0.2u to=2.4u
  let g = 1000*(vbase - vlow)/30
  let pmax = vecmax(v(test_en))
  foreach pin trim0 trim1 trim2 trim3 trim4
    if vecmax(v($pin)) gt pmax
      let pmax = vecmax(v($pin))
    end
  end
  let high = (pmax gt $vsupply/2)
  let mode = (vecmax(v(xch.xo.mon_en)) gt $vsupply/2) + (vecmin(v(xch.xo.park)) lt $vsupply/2)
  set base_{$state} = $&vbase
  set gain_{$state} = $&g
  set pmax_{$state} = $&pmax
  let pins_high = $pins_high + high
  set pins_high = $&pins_high
  let test_mode = $test_mode + mode
  set test_mode = $&test_mode
end

* RELEASED FROM THE RAIL AND FROM MID-SUPPLY
alterparam r_drv = 1e15
alterparam rel_on = 1
* from vdd (state 1) and vdd/2 (state 2)
foreach state 1 2
  if $state = 1
    alterparam rel_v = 1
  else
    alterparam rel_v = 0.5
  end
  reset
  .include inc/tempco.ctl
  tran 10n 2u
  let pmax = v(test_en)[length(v(test_en)) - 1]
  foreach pin trim0 trim1 trim2 trim3 trim4
    let pend = v($pin)[length(v($pin)) - 1]
    if pend gt pmax
      let pmax = pend
    end
  end
  let high = (pmax gt $vsupply/2)
  let mode = (v(xch.xo.mon_en)[length(v(test_en)) - 1] gt $vsupply/2)
  let pins_high = $pins_high + high
  set pins_high = $&pins_high
  let test_mode = $test_mode + mode
  set test_mode = $&test_mode
  set pend_{$state} = $&pmax
end

* FIGURES
let devs = vector(2)
let devs[0] = abs($gain_2/$gain_1 - 1)
let devs[1] = abs($gain_3/$gain_1 - 1)
let gain_dev_pct = 100*vecmax(devs)
let devs[0] = abs($base_2 - $base_1)
let devs[1] = abs($base_3 - $base_1)
let base_dev_mv = 1000*vecmax(devs)
let levels = vector(4)
let levels[0] = $pmax_2
let levels[1] = $pmax_3
let levels[2] = $pend_1
let levels[3] = $pend_2
let pin_max_v = vecmax(levels)
let pins_high = $pins_high
let test_mode = $test_mode
let pulldown_ua = $pd_ua
let gain_low = $gain_1
let base_low_v = $base_1
print pulldown_ua pins_high test_mode gain_dev_pct base_dev_mv pin_max_v gain_low base_low_v
.endc
.end
