parcel-csa model fit: the shaper and buffer's transfer and output noise
* The shaper and buffer on their own bias (cgm_ref, bias_dist), driven at
* their input by vpa at the preamplifier's output level (vpa_dc, from the
* preamplifier fit's operating point), 10 pF on OUT. ac gives OUT over the
* input; .noise at OUT gives the noise that the shaper, the buffer and their
* bias add. The replicas give Rpz, Rs and R2 at this corner for the model's
* own 4kT/R terms, since res_xhigh_po makes no noise here.
.include ../inc/fixture.inc
xref VDD VSS IREF cgm_ref
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR bias_dist
xsh VDD VSS PA OUT_SH OUT_SH VREF_SH VBP VBPC VBN VBNC shaper
xbuf VDD VSS OUT_SH OUT VBN buffer
vpa PA 0 DC {vpa_dc} AC 1

* detector mode: the monitor is off
vmon MON_EN 0 0

* REPLICAS
xrep_rpz nrep_rpz 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
vrep_rpz nrep_rpz 0 0.1
xrep_rs nrep_rs 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.388
vrep_rs nrep_rs 0 0.1
xrep_r2 nrep_r2 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96.108
vrep_r2 nrep_r2 0 0.1

.control
set num_threads=1
let tcx1 = -1.47e-3 - 5e-7*@vrs[dc]
foreach rxh xsh.xrpz xsh.xrs xsh.xr2 xrep_rpz xrep_rs xrep_r2
  alter @b.{$rxh}.brbody[tc1] = tcx1
  alter @b.{$rxh}.brbody[tc2] = 2.7e-6
  alter @b.{$rxh}.brbody[dtemp] = 2
end
op
let rpz_ohm = 0.1/abs(i(vrep_rpz))
let rs_ohm = 0.1/abs(i(vrep_rs))
let r2_ohm = 0.1/abs(i(vrep_r2))
let out_v = v(out)
print rpz_ohm rs_ohm r2_ohm out_v > shaper_op.txt
ac dec 20 100 100meg
wrdata shaper_transfer.txt v(out)
noise v(out) vpa dec 20 100 100meg
setplot previous
wrdata shaper_noise.txt onoise_spectrum
.endc
.end
