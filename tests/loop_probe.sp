loop_probe: checks the loop-gain probe of benches/inc/loopgain.ctl
* on a loop whose gain is known in closed form, with loading on both sides of
* the break: an inverting transconductor (1 mS) into 50k || 1p drives OUT_PA;
* FB feeds back through 20k into 10k || 5p. Prints the largest relative error
* of the probe's T against the closed form over 1 Hz..1 GHz.
g1 out_pa 0 in 0 1m
ro out_pa 0 50k
co out_pa 0 1p
rl1 fb in 20k
rin in 0 10k
cin in 0 5p
vinj fb out_pa dc 0 ac 1
iinj 0 fb dc 0 ac 0
.control
set lgout = out_pa
set lgfb = fb
.include ../benches/inc/loopgain.ctl
let s = j(2*pi*frequency)
let zo = 1/(2e-5 + s*1e-12)
let zin = 1/(1e-4 + s*5e-12)
let zl = 2e4 + zin
let ta = 1e-3*(zo*zl/(zo+zl))*zin/zl
let probe_error = vecmax(mag(tlg/ta - 1))
let probe_pm_deg = pmv
print probe_error probe_pm_deg
.endc
.end
