* CHECKED TRANSIENT
* tran st_step st_stop, then the state check (state_check.ctl). ngspice finds
* the same false state again on the same path, so a failing run is taken
* again on another: path 2 first solves an operating point with the shaper's
* string held near its levels (state_held.ctl) and starts the transient by
* Newton iterations from there, integrating by gear; path 3 does the same with
* the held point in 50 fixed source steps and a largest step of a fifth of
* st_step. Needs st_step, st_stop, st_tag (the log's name for the run) and
* what state_check.ctl needs; leaves st_ok (1 or 0) and echoes the path.
* With st_gmin set, paths 1 and 2 find their operating points by gmin
* stepping first and by source stepping only when it fails: ngspice's source
* stepping leaves gmin (1e-12 S) from every node to ground in the analyses
* that follow, which pulls VF and VREF_SH mV below their rest on their GOhm
* filter elements. The benches that read the rest state set it (baseline,
* idle, codechange); elsewhere gmin stepping met overflows of the
* res_xhigh_po body, trim steps with no real state (ss_cold, ff_hot) and, in
* the planted trim swap's sweep, an error.
set st_path = 1
.include state_steps.ctl
option noopiter srcsteps=1 gminsteps=$st_gs method=trap
tran $st_step $st_stop
.include state_check.ctl
if $sc_ok = 0
  set st_path = 2
  set st_srcsteps = 1
  .include state_held.ctl
  option method=gear
  tran $st_step $st_stop
  .include state_check.ctl
end
if $sc_ok = 0
  set st_path = 3
  set st_srcsteps = 50
  .include state_held.ctl
  option method=gear
  let st_tmax = $st_step/5
  tran $st_step $st_stop 0 $&st_tmax
  .include state_check.ctl
end
option method=trap
set st_ok = $sc_ok
if $st_ok = 1
  echo state: $st_tag taken on path $st_path
else
  echo state: $st_tag voided, no real state on paths 1 to 3
end
