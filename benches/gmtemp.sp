parcel-csa gmtemp: gm of an input-pair device over temperature, one run
* The whole channel at the tt operating point, at -40, 27 and 85 C: gm of the
* input device on IN (xpa.xm2) at each; the largest |gm(T)/gm(27 C) - 1| in %.
* The constant-gm reference makes the tail current follow mobility so that gm
* holds (stretch row).
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON parcel_channel
cdet IN VSS 250p
.control
set chan = xch.xo
.include inc/tempco.ctl
set temp = 27
op
let g = @m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[gm]
set g27 = $&g
set temp = -40
op
let g = @m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[gm]
set gcold = $&g
set temp = 85
op
let g = @m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[gm]
let dev = vector(2)
let dev[0] = abs($gcold/$g27 - 1)
let dev[1] = abs(g/$g27 - 1)
let spread_pct = 100*vecmax(dev)
let gm27_ms = 1000*$g27
let gmcold_ms = 1000*$gcold
let gmhot_ms = 1000*g
print spread_pct gm27_ms gmcold_ms gmhot_ms
.endc
.end
