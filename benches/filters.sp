parcel-csa filters: VF and VREF_SH shift for 1 pA drawn from or pushed into each
vdd VDD 0 {vdd}
vss VSS 0 0
vmon MON_EN 0 0
vimon IMON 0 0.9
xref VDD VSS IREF cgm_ref
* trim code 0: A0-A3 and U in, B0-B3 shorted
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR
+ VSS VSS VSS VSS VSS VDD VDD VDD VDD bias_dist
xflt VDD VSS VREF_PA VBP POR VF VBPF input_filter

* LEAK PROBES
ileakf VF VSS DC 0
ileaks VREF_SH VSS DC 0
* At the default abstol of 1 pA a GOhm node's operating point is only defined
* to a few mV, which would swamp the 1 pA shift itself.
.option abstol=1e-15

.control
save v(vf) v(vref_pa) v(vref_sh) v(xbias.tap) v(por) @m.xflt.xfr.msky130_fd_pr__nfet_01v8[gds] @m.xbias.xsr.msky130_fd_pr__nfet_01v8[gds]

* NO LEAK
op
let df0 = v(vf) - v(vref_pa)
let ds0 = v(vref_sh) - v(xbias.tap)
set df0v = $&df0
set ds0v = $&ds0
* the elements' own conductance, against gmin's 1e-3 nS
let vf_gds_ns = 1e9*@m.xflt.xfr.msky130_fd_pr__nfet_01v8[gds]
let vsh_gds_ns = 1e9*@m.xbias.xsr.msky130_fd_pr__nfet_01v8[gds]
let por_v = v(por)
print vf_gds_ns vsh_gds_ns por_v

* 1 PA DRAWN
alter ileakf dc = 1e-12
alter ileaks dc = 1e-12
op
let dfd = 1e3*(v(vf) - v(vref_pa) - $df0v)
let dsd = 1e3*(v(vref_sh) - v(xbias.tap) - $ds0v)
set dfdv = $&dfd
set dsdv = $&dsd

* 1 PA PUSHED
alter ileakf dc = -1e-12
alter ileaks dc = -1e-12
op
let vf_pushed_mv = 1e3*(v(vf) - v(vref_pa) - $df0v)
let vsh_pushed_mv = 1e3*(v(vref_sh) - v(xbias.tap) - $ds0v)
let vf_drawn_mv = $dfdv
let vsh_drawn_mv = $dsdv
let vf_shift_mv = max(abs(vf_drawn_mv), abs(vf_pushed_mv))
let vsh_shift_mv = max(abs(vsh_drawn_mv), abs(vsh_pushed_mv))
print vf_drawn_mv vf_pushed_mv vsh_drawn_mv vsh_pushed_mv vf_shift_mv vsh_shift_mv
.endc
.end
