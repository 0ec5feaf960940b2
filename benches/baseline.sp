parcel-csa baseline: OUT and OUT_SH levels with 0, +10 and -10 nA at IN (F12, F3)
* A DC leak at IN moves OUT_PA by I*Rf and the shaper passes it at its DC gain.
* Prints the lowest OUT baseline and VDD less the highest OUT_SH baseline.
* A value outlives its operating point's plot only as a control variable.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
cdet IN VSS 250p
ileak IN VSS DC 0
.control
set chan = xch.xo
.include inc/trim_search.ctl
op
let o = v(out)
let s = v(xch.out_sh)
let vs = v(vdd)
set o0 = $&o
set s0 = $&s
set vsup = $&vs
alter ileak dc = 10n
op
let o = v(out)
let s = v(xch.out_sh)
set o1 = $&o
set s1 = $&s
alter ileak dc = -10n
op
let o = v(out)
let s = v(xch.out_sh)
let outs = vector(3)
let shs = vector(3)
let outs[0] = $o0
let outs[1] = $o1
let outs[2] = o
let shs[0] = $s0
let shs[1] = $s1
let shs[2] = s
let out_min_v = vecmin(outs)
let out_max_v = vecmax(outs)
let outsh_margin_v = $vsup - vecmax(shs)
let outsh_min_v = vecmin(shs)
print out_min_v out_max_v outsh_margin_v outsh_min_v
.endc
.end
