parcel-csa codechange: OUT's baseline after a trim code change, and a 30 fC pulse 1 ms later
* The calibration steps the code with the detector connected (250 pF at IN)
* and TEST_EN high, which closes VREF_SH's bypass so that VREF_SH follows the
* divider's tap at once. The bench finds the code c0 by the calibration's
* search, then steps it five codes each way, c0 to c0 + 5, back to c0, to
* c0 - 5 and back, within the code's range, at 0.1, 100.1, 200.1 and
* 300.1 ms. The pins change with 10 ns edges, as a register drives them.
* Test mode (TEST_EN high, TEST_IN held at 0 V by the tester through 50 ohm):
* a 30 fC detector pulse 1 ms after each change. Detector mode (TEST_EN low,
* the filter alone): the same steps with no pulse.
* The transients run at reltol 1e-5, abstol 1 fA and chgtol 1e-17, from
* operating points found by gmin stepping (st_gmin), since the filter nodes
* hang on GOhm. Figures:
*   settle_ms       the longest time, over the four changes in test mode, from
*                   the change until OUT stays within 1 mV of the operating
*                   point at the new code (the state that the rows use); the
*                   pulse's own 50 us are left out
*   pulse_dev_pct   the largest departure of a pulse's response 1 ms after a
*                   change from the same pulse at the same code from its
*                   operating point (trim search steps), in %
*   pulse_margin_v  VDD less OUT_SH's highest level during the four pulses
*   det_left_mv     in detector mode, OUT's largest distance from the new
*                   code's operating point 100 ms after a change (mV)
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
* test mode, the tester holding TEST_IN at 0 V
vten TEST_EN 0 {vdd}
vtst TSRC 0 0
rtst TEST_IN TSRC 50
* 30 fC: 3 uA for 10 ns, 1 ms after each change in test mode
idet IN VSS PULSE(0 3u 1.1m 1n 1n 9n 100m)
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl
set cc_ok = $trim_ok
if $cc_ok = 1
  set cc_c0 = $trim_code
  let cc_u = $cc_c0 + 5
  let cc_u = cc_u - (cc_u - 15)*(cc_u gt 15)
  set cc_up = $&cc_u
  let cc_d = $cc_c0 - 5
  let cc_d = cc_d - (cc_d + 16)*(cc_d lt -16)
  set cc_dn = $&cc_d
  echo codechange: c0 $cc_c0, up $cc_up, down $cc_dn
  set cc_codes = ( $cc_c0 $cc_up $cc_dn )
  * the same pulse from each code's operating point (the search's own step)
  set cc_g0 = $trim_gain
  alter @itrim[pulse] = [ 0 3u 0.2u 1n 1n 9n 1 ]
  set ts_code = $cc_up
  .include inc/trim_eval.ctl
  if $ts_void = 1
    set cc_ok = 0
  end
  set cc_gup = $ts_g
  set ts_code = $cc_dn
  .include inc/trim_eval.ctl
  if $ts_void = 1
    set cc_ok = 0
  end
  set cc_gdn = $ts_g
  set cc_gains = ( $cc_g0 $cc_gup $cc_gdn )
  alter @itrim[pulse] = [ 0 0 0.2u 1n 1n 9n 1 ]
end

* OPERATING POINTS AT THE THREE CODES, in both modes (the rows' state):
* lists cc_ops1 (test mode) and cc_ops0 (detector mode) hold OUT at c0, up
* and down
set cc_ops1 = ( )
set cc_ops0 = ( )
option reltol=1e-5 abstol=1e-15 chgtol=1e-17
set st_gmin = 1
foreach cc_mode 1 0
  let cc_vdd = @vdd[dc]
  alter @vten[dc] = $cc_mode*cc_vdd
  foreach cci 1 2 3
    if $cc_ok = 1
      set trim_code = $cc_codes[$cci]
      .include inc/trim_code.ctl
      set st_tag = "operating point at code $trim_code, TEST_EN $cc_mode"
      .include inc/state_op.ctl
      if $st_ok = 1
        let cc_o = v(out)
        if $cc_mode = 1
          set cc_ops1 = ( $cc_ops1 $&cc_o )
        else
          set cc_ops0 = ( $cc_ops0 $&cc_o )
        end
      else
        set cc_ok = 0
      end
    end
  end
end

* THE CODE STEPS ON THE PINS
* Changes at 0.1, 100.1, 200.1 and 300.1 ms (cc_ts); each pin's PWL holds
* the bit of c0, up, c0, down and c0 with 10 ns edges. An index variable
* inside [ ] carries no underscore, at which ngspice would end its name.
foreach cc_mode 1 0
  if $cc_ok = 1
    set cc_ts = ( 0.1e-3 100.1e-3 200.1e-3 300.1e-3 )
    if $cc_mode = 1
      alter @idet[pulse] = [ 0 3u 1.1m 1n 1n 9n 100m ]
    else
      alter @idet[pulse] = [ 0 0 1.1m 1n 1n 9n 100m ]
    end
    * A change may hold OUT_SH at the rail for a while (for microseconds in
    * test mode, for milliseconds in detector mode): only the end of the run
    * is state-checked, and pulse_margin_v shows OUT_SH at the pulses.
    set sc_tail = 1
    let cc_vdd = @vdd[dc]
    alter @vten[dc] = $cc_mode*cc_vdd
    set trim_code = $cc_c0
    .include inc/trim_code.ctl
    set cc_pin = 0
    foreach cc_div 1 2 4 8 16
      set cc_pw = ""
      set cck = 0
      foreach cc_c $cc_c0 $cc_up $cc_c0 $cc_dn $cc_c0
        let cc_uu = $cc_c + 32*($cc_c lt 0)
        let cc_b = @vdd[dc]*(floor(cc_uu/$cc_div) - 2*floor(cc_uu/(2*$cc_div)))
        if $cck = 0
          set cc_pw = "0 $&cc_b"
        else
          let cc_ti = $cc_ts[$cck]
          let cc_ta = cc_ti + 10e-9
          set cc_pw = "$cc_pw $&cc_ti $cc_bprev $&cc_ta $&cc_b"
        end
        set cc_bprev = $&cc_b
        let cc_kk = $cck + 1
        set cck = $&cc_kk
      end
      alter @vtrim{$cc_pin}[pwl] = [ $cc_pw ]
      let cc_pp = $cc_pin + 1
      set cc_pin = $&cc_pp
    end
    set st_step = 100u
    set st_stop = 400m
    set st_tag = "code steps, TEST_EN $cc_mode"
    .include inc/state_tran.ctl
    if $st_ok = 0
      set cc_ok = 0
    end
  end
  if $cc_ok = 1
    * SETTLING after each change, against the operating point at the new code
    let cc_worst = 0
    let cc_left = 0
    * the four changes go to up, c0, down and c0: items 2, 1, 3 and 1 of the
    * lists of operating points
    set cc_tags = ( up c0 dn c0 )
    set cc_cis = ( 2 1 3 1 )
    foreach cck 1 2 3 4
      set ccci = $cc_cis[$cck]
      set cc_tag = $cc_tags[$cck]
      let cc_tc = $cc_ts[$cck]
      if $cc_mode = 1
        let cc_ref = $cc_ops1[$ccci]
      else
        let cc_ref = $cc_ops0[$ccci]
      end
      let cc_od = 1000*abs(v(out) - cc_ref)
      * the pulse 1 ms after the change and its response are left out
      let cc_tp = cc_tc + 1e-3
      let cc_tb = cc_tp - 20e-9
      let cc_tq = cc_tp + 50e-6
      let cc_te = cc_tc + 99.9e-3
      meas tran cc_odpre max cc_od from=$&cc_tc to=$&cc_tb
      meas tran cc_odtp find cc_od at=$&cc_tb
      meas tran cc_odpost max cc_od from=$&cc_tq to=$&cc_te
      meas tran cc_odend find cc_od at=$&cc_te
      let cc_odmax = cc_odpre + (cc_odpost - cc_odpre)*(cc_odpost gt cc_odpre)
      let cc_s = 0
      if cc_odend ge 1
        * not within 1 mV at the end of the 100 ms window: the window is the figure
        let cc_s = cc_te - cc_tc
      else
        if cc_odpost ge 1
          meas tran cc_tlast when cc_od=1 fall=last from=$&cc_tq to=$&cc_te
          let cc_s = cc_tlast - cc_tc
        else
          if cc_odtp ge 1
            let cc_s = cc_tq - cc_tc
          else
            if cc_odpre ge 1
              meas tran cc_tlast when cc_od=1 fall=last from=$&cc_tc to=$&cc_tb
              let cc_s = cc_tlast - cc_tc
            end
          end
        end
      end
      echo codechange: TEST_EN $cc_mode, change $cck to $cc_tag: largest move $&cc_odmax mV, $&cc_odend mV at the window's end, settled after $&cc_s s
      let cc_worst = cc_worst + (cc_s - cc_worst)*(cc_s gt cc_worst)
      let cc_left = cc_left + (cc_odend - cc_left)*(cc_odend gt cc_left)
    end
    if $cc_mode = 1
      set cc_settle1 = $&cc_worst
    else
      set cc_left0 = $&cc_left
    end
    if $cc_mode = 1
      * PULSES 1 ms after each change, against each code's own response
      let cc_dev = 0
      let cc_shmax = 0
      foreach cck 1 2 3 4
        set cc_tag = $cc_tags[$cck]
        let cc_tp = $cc_ts[$cck] + 1e-3
        let cc_tb = cc_tp - 20e-9
        let cc_tz = cc_tp + 10e-6
        meas tran cc_vb find v(out) at=$&cc_tb
        meas tran cc_vl min v(out) from=$&cc_tp to=$&cc_tz
        meas tran cc_sh max v(xch.out_sh) from=$&cc_tp to=$&cc_tz
        let cc_g = 1000*(cc_vb - cc_vl)/30
        set ccci = $cc_cis[$cck]
        let cc_gref = $cc_gains[$ccci]
        let cc_d = 100*abs(cc_g/cc_gref - 1)
        echo codechange: pulse after change $cck to $cc_tag: $&cc_g mV/fC against $&cc_gref from the operating point
        let cc_dev = cc_dev + (cc_d - cc_dev)*(cc_d gt cc_dev)
        let cc_shmax = cc_shmax + (cc_sh - cc_shmax)*(cc_sh gt cc_shmax)
      end
      set cc_pdev = $&cc_dev
      let cc_m = @vdd[dc] - cc_shmax
      set cc_pmargin = $&cc_m
    end
  end
end
if $cc_ok = 1
  let settle_ms = 1000*$cc_settle1
  let det_left_mv = $cc_left0
  let pulse_dev_pct = $cc_pdev
  let pulse_margin_v = $cc_pmargin
  print settle_ms pulse_dev_pct pulse_margin_v det_left_mv
end
.endc
.end
