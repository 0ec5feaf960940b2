parcel-csa gmtemp: input transconductance over temperature, from the ports
* The channel with the preamplifier's loop closed through the probe source
* vinj. In the integrator region of the open loop, the gain from the pair's
* inputs (VF against IN) to OUT_PA is gm / (2 pi f Cc), so gm is the gain
* times 2 pi f Cc, with Cc from a replica of the same size. Taken at -40, 27
* and 85 C in one run; the largest |gm(T)/gm(27 C) - 1| in %.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA FB OUT_SH OUT_SH parcel_channel_open
vinj FB OUT_PA DC 0 AC 1
cdet IN VSS 250p
xrep_cc 0 0 sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5
.control
set chan = xch
.include inc/tempco.ctl
set temp = 27
ac lin 3 100k 1meg 1.9meg
let gm = mag(v(out_pa)/(v(xch.vf) - v(in)))*2*pi*frequency*@c.xrep_cc.c1[capacitance]
let g0 = gm[0]
let g1 = gm[1]
set g27 = $&g0
set g27b = $&g1
set temp = -40
ac lin 3 100k 1meg 1.9meg
let gm = mag(v(out_pa)/(v(xch.vf) - v(in)))*2*pi*frequency*@c.xrep_cc.c1[capacitance]
let g0 = gm[0]
set gcold = $&g0
set temp = 85
ac lin 3 100k 1meg 1.9meg
let gm = mag(v(out_pa)/(v(xch.vf) - v(in)))*2*pi*frequency*@c.xrep_cc.c1[capacitance]
let dev = vector(2)
let dev[0] = abs($gcold/$g27 - 1)
let dev[1] = abs(gm[0]/$g27 - 1)
let spread_pct = 100*vecmax(dev)
let gm27_ms = 1000*$g27
let gm27_1meg_ms = 1000*$g27b
let gmcold_ms = 1000*$gcold
let gmhot_ms = 1000*gm[0]
print spread_pct gm27_ms gm27_1meg_ms gmcold_ms gmhot_ms
.endc
.end
