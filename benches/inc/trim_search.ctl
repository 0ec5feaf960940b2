* TRIM SEARCH
* The code that brings the peaking time to 1 us with 250 pF at IN, as the
* channel's calibration finds it from OUT: a short detector transient at a
* start code, one at the code that a slope estimate gives, then secant steps
* on the pole scale k, which the peaking follows nearly linearly. Codes below
* 0 step k by 0.028125, codes from 0 up by 0.05 (the shaper's A and B
* segments). Needs chan (for inc/tempco.ctl), sc_out and sc_outsh (for
* inc/state_check.ctl), the detector capacitor cdet, itrim and the TRIM pins
* of inc/fixture.inc; its reset at the end restores cdet and turns itrim off.
* Optional: trim_start, the start code (default 0), and
* trim_slope, the peaking's slope in ns per unit of k from an earlier search
* of the same run, which places the second code. Leaves the channel at the
* chosen code, the control variables trim_code, trim_gain (the response per
* fC of the chosen code's search transient, mV/fC) and trim_slope_found, and
* prints trim_code and trim_search_ns (the peaking its search transient gave).
* A step with no real state on any path (state_tran.ctl) is never taken: the
* search goes on from the steps that hold one, and when the start code has
* none, trim_ok is 0 and the bench prints no figure.
.include tempco.ctl
alter cdet = 250p
alter @itrim[pulse] = [ 0 3u 0.2u 1n 1n 9n 1 ]
if $?trim_start
  set ts_code = $trim_start
else
  set ts_code = 0
end
set ts_runs = 0
set trim_start_code = $ts_code

* START CODE
.include trim_eval.ctl
set trim_ok = 0
set ts_more = 0
if $ts_void = 0
  set trim_ok = 1
  set ts_more = 1
  set ts_c0 = $ts_code
  set ts_t0 = $ts_tp
  set ts_g0 = $ts_g
  set ts_c1 = $ts_code
  set ts_t1 = $ts_tp
  set ts_g1 = $ts_g
end

* SECOND CODE
* From the known slope, else from three quarters of the start's peaking per
* unit of k, the share that scales with the poles. When it lands on the
* start code, that code is kept.
if $ts_more = 1
  if $?trim_slope
    let ts_slope = $trim_slope
  else
    let ts_slope = 0.75*$ts_t0
  end
  let ts_ka = 1 + $ts_c0*(0.028125*($ts_c0 lt 0) + 0.05*($ts_c0 ge 0))
  let ts_k = ts_ka + (1000 - $ts_t0)/ts_slope
  let ts_c = nint((ts_k - 1)/(0.028125*(ts_k lt 1) + 0.05*(ts_k ge 1)))
  let ts_c = ts_c - (ts_c - 15)*(ts_c gt 15) - (ts_c + 16)*(ts_c lt -16)
  if ts_c eq $ts_c0
    set ts_more = 0
  else
    set ts_code = $&ts_c
    .include trim_eval.ctl
    if $ts_void = 0
      set ts_c1 = $ts_code
      set ts_t1 = $ts_tp
      set ts_g1 = $ts_g
    else
      set ts_more = 0
    end
  end
end

* SECANT STEPS, at most two
repeat 2
  if $ts_more = 1
    let ts_ka = 1 + $ts_c0*(0.028125*($ts_c0 lt 0) + 0.05*($ts_c0 ge 0))
    let ts_kb = 1 + $ts_c1*(0.028125*($ts_c1 lt 0) + 0.05*($ts_c1 ge 0))
    let ts_den = $ts_t1 - $ts_t0
    let ts_den = ts_den + 1e-3*(ts_den eq 0)
    let ts_k = ts_ka + (1000 - $ts_t0)*(ts_kb - ts_ka)/ts_den
    let ts_c = nint((ts_k - 1)/(0.028125*(ts_k lt 1) + 0.05*(ts_k ge 1)))
    let ts_c = ts_c - (ts_c - 15)*(ts_c gt 15) - (ts_c + 16)*(ts_c lt -16)
    if ts_c eq $ts_c0
      set ts_more = 0
    end
    if ts_c eq $ts_c1
      set ts_more = 0
    end
    if $ts_more = 1
      set ts_code = $&ts_c
      .include trim_eval.ctl
      * keep the two codes nearest 1 us for the next step
      let ts_e0 = abs($ts_t0 - 1000)
      let ts_e1 = abs($ts_t1 - 1000)
      if $ts_void = 1
        set ts_more = 0
      else
        if ts_e0 gt ts_e1
          set ts_c0 = $ts_code
          set ts_t0 = $ts_tp
          set ts_g0 = $ts_g
        else
          set ts_c1 = $ts_code
          set ts_t1 = $ts_tp
          set ts_g1 = $ts_g
        end
      end
    end
  end
end

* CHOSEN CODE
if $trim_ok = 1
  let ts_e0 = abs($ts_t0 - 1000)
  let ts_e1 = abs($ts_t1 - 1000)
  if ts_e0 le ts_e1
    set trim_code = $ts_c0
    set ts_tp = $ts_t0
    set trim_gain = $ts_g0
  else
    set trim_code = $ts_c1
    set ts_tp = $ts_t1
    set trim_gain = $ts_g1
  end
else
  set trim_code = $trim_start_code
end
* The bench's own analyses start from a reset at the chosen code. The reset
* also restores cdet and turns itrim off.
reset
.include tempco.ctl
.include trim_code.ctl
if $trim_ok = 1
  if $ts_c1 ne $ts_c0
    let ts_ka = 1 + $ts_c0*(0.028125*($ts_c0 lt 0) + 0.05*($ts_c0 ge 0))
    let ts_kb = 1 + $ts_c1*(0.028125*($ts_c1 lt 0) + 0.05*($ts_c1 ge 0))
    let ts_slope = ($ts_t1 - $ts_t0)/(ts_kb - ts_ka)
    set trim_slope_found = $&ts_slope
  end
  let trim_code = $trim_code
  let trim_search_ns = $ts_tp
  let trim_search_runs = $ts_runs
  print trim_code trim_search_ns trim_search_runs
else
  echo trim search: no real state at the start code $trim_code, no code chosen
end
