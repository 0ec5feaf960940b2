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
* Each leak is reached in steps from a reset at zero leak, every operating
* point starting from the last one. A state with a node of R2's string outside
* the rails (seen at ss_hot: SUM at 3.4 V, OUT at 0 V) cannot exist in a
* circuit supplied from VSS and VDD: it is a false solution of the resistor
* models, and the state is taken again straight from a reset.
let vs = @vdd[dc]
set vsup = $&vs
foreach st 0 1 2
  if $st = 0
    set ils = ( 0 )
  end
  if $st = 1
    set ils = ( 2.5e-9 5e-9 7.5e-9 10e-9 )
  end
  if $st = 2
    set ils = ( -2.5e-9 -5e-9 -7.5e-9 -10e-9 )
  end
  reset
  .include inc/tempco.ctl
  .include inc/trim_code.ctl
  foreach il $ils
    alter ileak dc = $il
    op
  end
  let bl_hi = vecmax(v(xch.xo.xsh.sum))
  let bl_lo = vecmin(v(xch.xo.xsh.sum))
  foreach nd s1 s3 s5 s7 s9
    if vecmax(v(xch.xo.xsh.$nd)) gt bl_hi
      let bl_hi = vecmax(v(xch.xo.xsh.$nd))
    end
    if vecmin(v(xch.xo.xsh.$nd)) lt bl_lo
      let bl_lo = vecmin(v(xch.xo.xsh.$nd))
    end
  end
  if (bl_hi gt $vsup + 0.3) | (bl_lo lt -0.3)
    echo baseline: state $st gave a false operating point, taken again from a reset
    reset
    .include inc/tempco.ctl
    .include inc/trim_code.ctl
    alter ileak dc = $il
    op
  end
  let o = v(out)
  let s = v(xch.out_sh)
  set o{$st} = $&o
  set s{$st} = $&s
end
let o = $o2
let s = $s2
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
