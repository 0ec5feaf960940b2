parcel-csa state check: a planted false state must be caught, the real one passed
* The channel at code 0 with 250 pF at IN and a 30 fC pulse. A source holds
* the shaper's SUM at -1 V through 1 ohm: the state it forces (OUT_SH at the
* supply, OUT near 1.16 V at tt) is the false solution that the trim sweep met
* at code -6 before the state check existed. Held, the checked operating
* point and the checked transient must fail on every path; released (1 TOhm),
* both must pass on the first.
.include ../../../cells/parcel_channel.spice
.include ../../../benches/inc/fixture.inc
.include ../../../benches/inc/detector_mode.inc
xch VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 parcel_channel
* the state check's holds (benches/inc/state_hold.inc), released
xhold xch.xo.xsh.sum xch.xo.xsh.x xch.xo.xsh.s1 xch.xo.xsh.s2 xch.xo.xsh.s3 xch.xo.xsh.s4 xch.xo.xsh.s5 xch.xo.xsh.s6 xch.xo.xsh.s7 xch.xo.xsh.s8 xch.xo.xsh.s9 state_hold
cdet IN VSS 250p
idet IN VSS PULSE(0 3u 5u 1n 1n 9n 100u)
rhold xch.xo.xsh.sum NHOLD 1
vhold NHOLD 0 -1
.control
set chan = xch.xo
set sc_out = out
set sc_outsh = xch.out_sh
.include ../../../benches/inc/tempco.ctl

* HELD
set st_tag = "planted operating point"
.include ../../../benches/inc/state_op.ctl
set held_op_ok = $st_ok
set st_step = 20n
set st_stop = 10u
set st_tag = "planted transient"
set sc_span = 0.03
.include ../../../benches/inc/state_tran.ctl
set held_tran_ok = $st_ok

* RELEASED
* 1 TOhm to -1 V leaves 1.5 pA on SUM, which the op-amp holds
alter rhold = 1e12
set st_tag = "real operating point"
.include ../../../benches/inc/state_op.ctl
set real_op_ok = $st_ok
set real_op_path = $st_path
set st_tag = "real transient"
.include ../../../benches/inc/state_tran.ctl
set real_tran_ok = $st_ok
set real_tran_path = $st_path

* FIGURES
let planted_op_caught = 1 - $held_op_ok
let planted_tran_caught = 1 - $held_tran_ok
let real_op_passed = $real_op_ok*($real_op_path eq 1)
let real_tran_passed = $real_tran_ok*($real_tran_path eq 1)
print planted_op_caught planted_tran_caught real_op_passed real_tran_passed
.endc
.end
