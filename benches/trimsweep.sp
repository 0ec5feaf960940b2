parcel-csa trimsweep: peaking, gain and levels at every trim code
* Each of the 32 codes, from -16 to 15 (two's complement of TRIM4..TRIM0), in
* order, each from a reset so that no code starts from another's operating
* point: the peaking time and response of a 30 fC detector pulse into 250 pF
* from the search's short transient (inc/trim_eval.ctl), and the OUT and
* OUT_SH baselines of its operating point. The peaking must rise with the
* code, by at most 3 % a step, and the gain stay within 3 % of code 0's.
* Each step is state-checked; a code with no real state voids the sweep.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
.control
* Source stepping: the sweep resets before every code, and the first
* operating point after a reset carries no gmin left by an earlier source
* stepping (inc/state_tran.ctl). With gmin stepping first, the planted trim
* swap's sweep ended on an ngspice error instead of a figure.
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
set ts_runs = 0
set sweep_void = 0

* RESULTS
* kept in the const plot, which outlives each transient's plot
setplot const
let sweep_code = vector(32)
let sweep_tp = vector(32)
let sweep_gain = vector(32)
let sweep_out = vector(32)
let sweep_outsh = vector(32)
let sweep_k = 0

* SWEEP
foreach code -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set ts_code = $code
  reset
  .include inc/tempco.ctl
  alter @itrim[pulse] = [ 0 3u 0.2u 1n 1n 9n 1 ]
  .include inc/trim_eval.ctl
  if $ts_void = 1
    set sweep_void = 1
    set ts_tp = 0
    set sw_vb = 0
    set sw_gain = 0
    set sw_sh = 0
  else
    let ts_vb = v(out)[0]
    let ts_gain = 1000*(ts_vb - ts_vlow)/30
    let ts_sh = v(xch.out_sh)[0]
    set sw_vb = $&ts_vb
    set sw_gain = $&ts_gain
    set sw_sh = $&ts_sh
  end
  setplot const
  let sweep_code[sweep_k] = $code
  let sweep_tp[sweep_k] = $ts_tp
  let sweep_gain[sweep_k] = $sw_gain
  let sweep_out[sweep_k] = $sw_vb
  let sweep_outsh[sweep_k] = $sw_sh
  let sweep_k = sweep_k + 1
end

* TABLE AND FIGURES
setplot new
let code = sweep_code
let tpeak_ns = sweep_tp
let gain_mv_per_fc = sweep_gain
let out_v = sweep_out
let out_sh_v = sweep_outsh
setscale code
wrdata trimsweep.txt tpeak_ns gain_mv_per_fc out_v out_sh_v
let steps = sweep_tp[1,31] - sweep_tp[0,30]
let monotonic = vecmin(steps) gt 0
let max_step_pct = 100*vecmax(abs(steps)/sweep_tp[0,30])
let tpeak_min_ns = sweep_tp[0]
let tpeak_max_ns = sweep_tp[31]
let gain_min = vecmin(sweep_gain)
let gain_max = vecmax(sweep_gain)
let gain_dev_pct = 100*vecmax(abs(sweep_gain/sweep_gain[16] - 1))
let out_min_v = vecmin(sweep_out)
let outsh_margin_v = @vdd[dc] - vecmax(sweep_outsh)
if $sweep_void = 0
  print monotonic max_step_pct tpeak_min_ns tpeak_max_ns gain_min gain_max gain_dev_pct out_min_v outsh_margin_v
else
  echo trimsweep: a code had no real state on any path, no figure
end
.endc
.end
