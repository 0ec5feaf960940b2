parcel-csa headroom: margin from saturation of the signal-path transistors (F3, F4)
* The whole channel, a 120 fC detector pulse into 250 pF at 5 us (the largest
* swing). For each transistor in the signal path the margin |Vds| - |Vdsat|
* is taken at its smallest over the run: the baseline before the pulse and the
* whole 120 fC excursion after it. Prints each margin (V) and the smallest.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON parcel_channel
cdet IN VSS 250p
* 120 fC: 12 uA for 10 ns drawn out of IN
idet IN VSS PULSE(0 12u 5u 1n 1n 9n 100u)
.control
set chan = xch.xo
.include inc/tempco.ctl
save @m.xch.xo.xpa.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xpa.xtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xpa.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xpa.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xpa.xsa.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xpa.xsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xpa.xsb.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xpa.xsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xpa.xca.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xpa.xca.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xpa.xcb.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xpa.xcb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xpa.xma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xpa.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xpa.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xpa.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xpa.xs2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xpa.xs2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xpa.xs2c.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xpa.xs2c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xpa.xs2n.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xpa.xs2n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat]
tran 20n 15u
let margins = vector(21)
let hr_xpa_xtail = vecmin(abs(@m.xch.xo.xpa.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xpa.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[0] = hr_xpa_xtail
let hr_xpa_xm1 = vecmin(abs(@m.xch.xo.xpa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xpa.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[1] = hr_xpa_xm1
let hr_xpa_xm2 = vecmin(abs(@m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xpa.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[2] = hr_xpa_xm2
let hr_xpa_xsa = vecmin(abs(@m.xch.xo.xpa.xsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xpa.xsa.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[3] = hr_xpa_xsa
let hr_xpa_xsb = vecmin(abs(@m.xch.xo.xpa.xsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xpa.xsb.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[4] = hr_xpa_xsb
let hr_xpa_xca = vecmin(abs(@m.xch.xo.xpa.xca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xpa.xca.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[5] = hr_xpa_xca
let hr_xpa_xcb = vecmin(abs(@m.xch.xo.xpa.xcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xpa.xcb.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[6] = hr_xpa_xcb
let hr_xpa_xma = vecmin(abs(@m.xch.xo.xpa.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xo.xpa.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margins[7] = hr_xpa_xma
let hr_xpa_xmb = vecmin(abs(@m.xch.xo.xpa.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xo.xpa.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margins[8] = hr_xpa_xmb
let hr_xpa_xs2 = vecmin(abs(@m.xch.xo.xpa.xs2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xo.xpa.xs2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margins[9] = hr_xpa_xs2
let hr_xpa_xs2c = vecmin(abs(@m.xch.xo.xpa.xs2c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xpa.xs2c.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[10] = hr_xpa_xs2c
let hr_xpa_xs2n = vecmin(abs(@m.xch.xo.xpa.xs2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xpa.xs2n.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[11] = hr_xpa_xs2n
let hr_xsh_xmt = vecmin(abs(@m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[12] = hr_xsh_xmt
let hr_xsh_xm1 = vecmin(abs(@m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margins[13] = hr_xsh_xm1
let hr_xsh_xm2 = vecmin(abs(@m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margins[14] = hr_xsh_xm2
let hr_xsh_xm3 = vecmin(abs(@m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margins[15] = hr_xsh_xm3
let hr_xsh_xm4 = vecmin(abs(@m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margins[16] = hr_xsh_xm4
let hr_xsh_xm5 = vecmin(abs(@m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margins[17] = hr_xsh_xm5
let hr_xsh_xm6 = vecmin(abs(@m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[18] = hr_xsh_xm6
let hr_xbuf_xmf = vecmin(abs(@m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[19] = hr_xbuf_xmf
let hr_xbuf_xms = vecmin(abs(@m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat]))
let margins[20] = hr_xbuf_xms
let min_margin_v = vecmin(margins)
print min_margin_v hr_xpa_xtail hr_xpa_xm1 hr_xpa_xm2 hr_xpa_xsa hr_xpa_xsb hr_xpa_xca hr_xpa_xcb hr_xpa_xma hr_xpa_xmb hr_xpa_xs2 hr_xpa_xs2c hr_xpa_xs2n hr_xsh_xmt hr_xsh_xm1 hr_xsh_xm2 hr_xsh_xm3 hr_xsh_xm4 hr_xsh_xm5 hr_xsh_xm6 hr_xbuf_xmf hr_xbuf_xms
.endc
.end
