parcel-csa model fit: the shaper and buffer's transfer and output noise
* The shaper and buffer on their own bias (cgm_ref, bias_dist), driven at
* their input by vpa at the preamplifier's output level (vpa_dc, from the
* preamplifier fit's operating point), 10 pF on OUT. test_ctrl decodes the
* trim code on the fixture's TRIM pins (trim_b0..trim_b4) into TR and TC as in
* the channel. ac gives OUT over the input; .noise at OUT gives the noise that
* the shaper, the buffer and their bias add. The replicas give Rs, Rpz and
* R2's segments at this corner for the model's own 4kT/R terms, since
* res_xhigh_po makes no noise here, and Rs with the MIM devices Cpz and Cx
* give the transfer of those terms.
.include ../inc/fixture.inc
xref VDD VSS IREF cgm_ref
xctl VDD VSS TEST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PARK MON_EN
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 test_ctrl
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 bias_dist
xsh VDD VSS IN OUT_SH OUT_SH VREF_SH VBP VBPC VBN VBNC
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 shaper
xbuf VDD VSS OUT_SH OUT VBN buffer
* The shaper's input is named IN, so that the fixture's trim pulse source
* (idle here) sits across vpa and leaves no node floating.
vpa IN 0 DC {vpa_dc} AC 1

* detector mode: TEST_EN low, so the monitor is off
vten TEST_EN 0 0

* REPLICAS
xrep_rs nrep_rs 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.806
vrep_rs nrep_rs 0 0.1
xrep_rpz nrep_rpz 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
vrep_rpz nrep_rpz 0 0.1
xrep_r2_a0 nrep_r2_a0 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=7.849
vrep_r2_a0 nrep_r2_a0 0 0.1
xrep_r2_a1 nrep_r2_a1 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=15.788
vrep_r2_a1 nrep_r2_a1 0 0.1
xrep_r2_a2 nrep_r2_a2 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=31.668
vrep_r2_a2 nrep_r2_a2 0 0.1
xrep_r2_a3 nrep_r2_a3 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=63.427
vrep_r2_a3 nrep_r2_a3 0 0.1
xrep_r2_u nrep_r2_u 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=4.042
vrep_r2_u nrep_r2_u 0 0.1
xrep_r2_b0 nrep_r2_b0 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.784
vrep_r2_b0 nrep_r2_b0 0 0.1
xrep_r2_b1 nrep_r2_b1 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=29.66
vrep_r2_b1 nrep_r2_b1 0 0.1
xrep_r2_b2 nrep_r2_b2 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=59.41
vrep_r2_b2 nrep_r2_b2 0 0.1
xrep_r2_b3 nrep_r2_b3 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.91
vrep_r2_b3 nrep_r2_b3 0 0.1
xrep_r2 nrep_r2 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=51.123
vrep_r2 nrep_r2 0 0.1

.control
set num_threads=1

* RES_XHIGH_PO TEMPERATURE COEFFICIENT
* The shaper's devices of inc/tempco.ctl and their replicas, restored the same
* way; that file also names Rf, which this deck does not hold.
let tcx1 = -1.47e-3 - 5e-7*@vrs[dc]
foreach rxh xsh.xrs xsh.xrpz xsh.xra0 xsh.xra1 xsh.xra2 xsh.xra3 xsh.xru xsh.xrb0 xsh.xrb1 xsh.xrb2 xsh.xrb3 xsh.xr2 xrep_rs xrep_rpz xrep_r2_a0 xrep_r2_a1 xrep_r2_a2 xrep_r2_a3 xrep_r2_u xrep_r2_b0 xrep_r2_b1 xrep_r2_b2 xrep_r2_b3 xrep_r2
  alter @b.{$rxh}.brbody[tc1] = tcx1
  alter @b.{$rxh}.brbody[tc2] = 2.7e-6
  alter @b.{$rxh}.brbody[dtemp] = 2
end

* OPERATING POINT
op
let half = v(vdd)/2
let trim_code = (v(trim0) gt half) + 2*(v(trim1) gt half) + 4*(v(trim2) gt half) + 8*(v(trim3) gt half) - 16*(v(trim4) gt half)
let rs_ohm = 0.1/abs(i(vrep_rs))
let rpz_ohm = 0.1/abs(i(vrep_rpz))
* R2's body: the fixed part, and each segment whose TC keeps it in the string
let r2_ohm = 0.1/abs(i(vrep_r2))
let r2_ohm = r2_ohm + (v(tc0) gt half)*0.1/abs(i(vrep_r2_a0))
let r2_ohm = r2_ohm + (v(tc1) gt half)*0.1/abs(i(vrep_r2_a1))
let r2_ohm = r2_ohm + (v(tc2) gt half)*0.1/abs(i(vrep_r2_a2))
let r2_ohm = r2_ohm + (v(tc3) gt half)*0.1/abs(i(vrep_r2_a3))
let r2_ohm = r2_ohm + (v(tc4) gt half)*0.1/abs(i(vrep_r2_u))
let r2_ohm = r2_ohm + (v(tc5) gt half)*0.1/abs(i(vrep_r2_b0))
let r2_ohm = r2_ohm + (v(tc6) gt half)*0.1/abs(i(vrep_r2_b1))
let r2_ohm = r2_ohm + (v(tc7) gt half)*0.1/abs(i(vrep_r2_b2))
let r2_ohm = r2_ohm + (v(tc8) gt half)*0.1/abs(i(vrep_r2_b3))
* Cpz, and Cx on X: the units whose TC connects them
let cpz_f = @c.xsh.xcpz.c1[capacitance]
let cx_f = (v(tc0) gt half)*@c.xsh.xca0.c1[capacitance]
let cx_f = cx_f + (v(tc1) gt half)*@c.xsh.xca1.c1[capacitance]
let cx_f = cx_f + (v(tc2) gt half)*@c.xsh.xca2.c1[capacitance]
let cx_f = cx_f + (v(tc3) gt half)*@c.xsh.xca3.c1[capacitance]
let cx_f = cx_f + (v(tc4) gt half)*@c.xsh.xcu.c1[capacitance]
let cx_f = cx_f + (v(tc5) gt half)*@c.xsh.xcb0.c1[capacitance]
let cx_f = cx_f + (v(tc6) gt half)*@c.xsh.xcb1.c1[capacitance]
let cx_f = cx_f + (v(tc7) gt half)*@c.xsh.xcb2.c1[capacitance]
let cx_f = cx_f + (v(tc8) gt half)*@c.xsh.xcb3.c1[capacitance]
let out_v = v(out)
print trim_code rpz_ohm rs_ohm r2_ohm cpz_f cx_f out_v > shaper_op.txt

* TRANSFER AND NOISE
ac dec 20 100 100meg
wrdata shaper_transfer.txt v(out)
noise v(out) vpa dec 20 100 100meg
setplot previous
wrdata shaper_noise.txt onoise_spectrum
.endc
.end
