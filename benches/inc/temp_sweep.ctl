* Input gm, loop crossover and phase margin of the channel instance xch over
* temperature. gm is taken from the ports as in the gmtemp bench (the open
* loop's gain from VF against IN to OUT_PA at 100 kHz, in its integrator
* region, times 2 pi f Cc, with Cc from the replica xrep_cc) at 250 pF; the
* loop gain at 250 pF and 10 pF comes from inc/loopgain.ctl. Needs lgout and
* lgfb, the probe vinj and iinj, cdet and xrep_cc. Writes temp_sweep.txt
* (temperature, gm in mS, crossover in MHz and phase margin in degrees at
* 250 pF, then at 10 pF) and prints the spreads against 27 C and the worst
* phase margin.

* RESULTS
* Kept in the const plot, which outlives each analysis's plot. The vectors
* hold one entry for each temperature of the foreach below.
setplot const
let sweep_temp = vector(7)
let sweep_gm = vector(7)
let sweep_fc250 = vector(7)
let sweep_pm250 = vector(7)
let sweep_fc10 = vector(7)
let sweep_pm10 = vector(7)
let sweep_k = 0
let sweep_k27 = -1

* SWEEP
foreach tc -40 -20 0 27 45 65 85
  set temp = $tc
  alter cdet = 250p
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac lin 1 100k 100k
  let sweep_temp[sweep_k] = $tc
  let sweep_gm[sweep_k] = 1000*mag(v(out_pa)/(v(xch.vf) - v(in)))*2*pi*real(frequency)*@c.xrep_cc.c1[capacitance]
  if $tc = 27
    let sweep_k27 = sweep_k
  end

  .include loopgain.ctl
  let sweep_fc250[sweep_k] = fcv/1e6
  let sweep_pm250[sweep_k] = pmv

  alter cdet = 10p
  .include loopgain.ctl
  let sweep_fc10[sweep_k] = fcv/1e6
  let sweep_pm10[sweep_k] = pmv

  let sweep_k = sweep_k + 1
  destroy all
end
alter cdet = 250p

* TABLE AND FIGURES
setplot new
let temp_c = sweep_temp
let gm_ms = sweep_gm
let fc250_mhz = sweep_fc250
let pm250_deg = sweep_pm250
let fc10_mhz = sweep_fc10
let pm10_deg = sweep_pm10
setscale temp_c
wrdata temp_sweep.txt gm_ms fc250_mhz pm250_deg fc10_mhz pm10_deg
let nt = length(temp_c)
let k27 = sweep_k27
let gm_spread_pct = 100*vecmax(abs(gm_ms/gm_ms[k27] - 1))
let fc250_spread_pct = 100*vecmax(abs(fc250_mhz/fc250_mhz[k27] - 1))
let fc10_spread_pct = 100*vecmax(abs(fc10_mhz/fc10_mhz[k27] - 1))
let pm_min_deg = vecmin(pm250_deg)
if vecmin(pm10_deg) < pm_min_deg
  let pm_min_deg = vecmin(pm10_deg)
end
let gm_cold_ms = gm_ms[0]
let gm_27_ms = gm_ms[k27]
let gm_hot_ms = gm_ms[nt - 1]
let fc250_cold_mhz = fc250_mhz[0]
let fc250_27_mhz = fc250_mhz[k27]
let fc250_hot_mhz = fc250_mhz[nt - 1]
print gm_spread_pct fc250_spread_pct fc10_spread_pct pm_min_deg
print gm_cold_ms gm_27_ms gm_hot_ms fc250_cold_mhz fc250_27_mhz fc250_hot_mhz
