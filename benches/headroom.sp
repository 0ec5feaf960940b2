parcel-csa headroom: margin from saturation of the signal-path transistors (F3, F4)
* The whole channel with a 120 fC detector pulse into 250 pF at 5 us, the
* largest swing. Each margin is |Vds| - |Vdsat| at its smallest over the run,
* the baseline before the pulse and the whole excursion after it.
* The core's devices are read through replicas: a unit of the same model and
* size whose terminals copy the device's nets through unity VCVS, so the
* reading does not depend on the instance names that an extraction renumbers.
* The shaper's and buffer's devices are read directly.
.include ../cells/parcel_channel.spice
.include inc/fixture.inc
.include inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
idet IN VSS PULSE(0 12u 5u 1n 1n 9n 100u)

* REPLICAS
.subckt sense_pfet D G S B w=1 l=1
ed dr 0 D 0 1
eg gr 0 G 0 1
es sr 0 S 0 1
eb br 0 B 0 1
xdev dr gr sr br sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends sense_pfet
.subckt sense_pfet_lvt D G S B w=1 l=1
ed dr 0 D 0 1
eg gr 0 G 0 1
es sr 0 S 0 1
eb br 0 B 0 1
xdev dr gr sr br sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.ends sense_pfet_lvt
.subckt sense_nfet D G S B w=1 l=1
ed dr 0 D 0 1
eg gr 0 G 0 1
es sr 0 S 0 1
eb br 0 B 0 1
xdev dr gr sr br sky130_fd_pr__nfet_01v8 w={w} l={l}
.ends sense_nfet
xhr_tail xch.xo.xpa.tail xch.xo.vbpf vdd vdd sense_pfet w=20 l=1
xhr_m1 xch.xo.xpa.xa xch.xo.vf xch.xo.xpa.tail xch.xo.xpa.tail sense_pfet w=20 l=0.5
xhr_m2 xch.xo.xpa.xb in xch.xo.xpa.tail xch.xo.xpa.tail sense_pfet w=20 l=0.5
xhr_sa xch.xo.xpa.xa xch.xo.xpa.vgn xch.xo.xpa.sa vss sense_nfet w=24 l=2
xhr_sb xch.xo.xpa.xb xch.xo.xpa.vgn xch.xo.xpa.sb vss sense_nfet w=24 l=2
xhr_ca xch.xo.xpa.oa xch.xo.xpa.vcn xch.xo.xpa.xa vss sense_nfet w=20 l=0.5
xhr_cb xch.xo.xpa.y xch.xo.xpa.vcn xch.xo.xpa.xb vss sense_nfet w=20 l=0.5
xhr_ma xch.xo.xpa.oa xch.xo.xpa.y xch.xo.xpa.ra vdd sense_pfet_lvt w=20 l=1
xhr_mb xch.xo.xpa.y xch.xo.xpa.y xch.xo.xpa.rb vdd sense_pfet_lvt w=20 l=1
xhr_s2 xch.xo.xpa.s2m xch.xo.xpa.oa vdd vdd sense_pfet_lvt w=20 l=0.7
xhr_s2c xch.out_pa xch.xo.vbpc xch.xo.xpa.s2m vdd sense_pfet w=20 l=0.5
xhr_s2n xch.out_pa xch.xo.xpa.vbn2 vss vss sense_nfet w=20 l=2
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include inc/trim_search.ctl
* every node for the state check, then the sense devices' margins
save all
save @m.xhr_tail.xdev.msky130_fd_pr__pfet_01v8[vds] @m.xhr_tail.xdev.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xhr_m1.xdev.msky130_fd_pr__pfet_01v8[vds] @m.xhr_m1.xdev.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xhr_m2.xdev.msky130_fd_pr__pfet_01v8[vds] @m.xhr_m2.xdev.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xhr_sa.xdev.msky130_fd_pr__nfet_01v8[vds] @m.xhr_sa.xdev.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xhr_sb.xdev.msky130_fd_pr__nfet_01v8[vds] @m.xhr_sb.xdev.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xhr_ca.xdev.msky130_fd_pr__nfet_01v8[vds] @m.xhr_ca.xdev.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xhr_cb.xdev.msky130_fd_pr__nfet_01v8[vds] @m.xhr_cb.xdev.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xhr_ma.xdev.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhr_ma.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xhr_mb.xdev.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhr_mb.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xhr_s2.xdev.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhr_s2.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xhr_s2c.xdev.msky130_fd_pr__pfet_01v8[vds] @m.xhr_s2c.xdev.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xhr_s2n.xdev.msky130_fd_pr__nfet_01v8[vds] @m.xhr_s2n.xdev.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xsh.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xch.xo.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xch.xo.xsh.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xch.xo.xsh.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xbuf.xmf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vds] @m.xch.xo.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat]
set st_ok = 0
if $trim_ok = 1
  set st_step = 20n
  set st_stop = 15u
  set st_tag = "headroom transient"
  set sc_span = 0.1
  .include inc/state_tran.ctl
end
if $st_ok = 1
  let margins = vector(21)
  let hr_xpa_xtail = vecmin(abs(@m.xhr_tail.xdev.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhr_tail.xdev.msky130_fd_pr__pfet_01v8[vdsat]))
  let margins[0] = hr_xpa_xtail
  let hr_xpa_xm1 = vecmin(abs(@m.xhr_m1.xdev.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhr_m1.xdev.msky130_fd_pr__pfet_01v8[vdsat]))
  let margins[1] = hr_xpa_xm1
  let hr_xpa_xm2 = vecmin(abs(@m.xhr_m2.xdev.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhr_m2.xdev.msky130_fd_pr__pfet_01v8[vdsat]))
  let margins[2] = hr_xpa_xm2
  let hr_xpa_xsa = vecmin(abs(@m.xhr_sa.xdev.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr_sa.xdev.msky130_fd_pr__nfet_01v8[vdsat]))
  let margins[3] = hr_xpa_xsa
  let hr_xpa_xsb = vecmin(abs(@m.xhr_sb.xdev.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr_sb.xdev.msky130_fd_pr__nfet_01v8[vdsat]))
  let margins[4] = hr_xpa_xsb
  let hr_xpa_xca = vecmin(abs(@m.xhr_ca.xdev.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr_ca.xdev.msky130_fd_pr__nfet_01v8[vdsat]))
  let margins[5] = hr_xpa_xca
  let hr_xpa_xcb = vecmin(abs(@m.xhr_cb.xdev.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr_cb.xdev.msky130_fd_pr__nfet_01v8[vdsat]))
  let margins[6] = hr_xpa_xcb
  let hr_xpa_xma = vecmin(abs(@m.xhr_ma.xdev.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr_ma.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margins[7] = hr_xpa_xma
  let hr_xpa_xmb = vecmin(abs(@m.xhr_mb.xdev.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr_mb.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margins[8] = hr_xpa_xmb
  let hr_xpa_xs2 = vecmin(abs(@m.xhr_s2.xdev.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhr_s2.xdev.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margins[9] = hr_xpa_xs2
  let hr_xpa_xs2c = vecmin(abs(@m.xhr_s2c.xdev.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhr_s2c.xdev.msky130_fd_pr__pfet_01v8[vdsat]))
  let margins[10] = hr_xpa_xs2c
  let hr_xpa_xs2n = vecmin(abs(@m.xhr_s2n.xdev.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhr_s2n.xdev.msky130_fd_pr__nfet_01v8[vdsat]))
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
end
.endc
.end
