* CHECKED OPERATING POINT
* op, then the state check (state_check.ctl), retaken on the paths of
* state_tran.ctl: from the held operating point (state_held.ctl) by Newton
* iterations, with the held point in one adaptive or in 50 fixed source
* steps. With st_gmin set, path 1 and the held point try gmin stepping before
* source stepping (see state_tran.ctl).
* ngspice is then left to start the next operating point by Newton iterations
* from this one, so that an ac or noise analysis that follows starts from the
* checked state (and is checked itself, state_loopgain.ctl and noise.sp). Needs st_tag and what state_check.ctl needs (no response is asked of
* an operating point, so sc_span is cleared); leaves st_ok (1 or 0) and echoes
* the path.
unset sc_span
set st_path = 1
.include state_steps.ctl
option noopiter srcsteps=1 gminsteps=$st_gs method=trap
op
.include state_check.ctl
if $sc_ok = 0
  set st_path = 2
  set st_srcsteps = 1
  .include state_held.ctl
  op
  .include state_check.ctl
end
if $sc_ok = 0
  set st_path = 3
  set st_srcsteps = 50
  .include state_held.ctl
  op
  .include state_check.ctl
end
option noopiter=0 srcsteps=1 gminsteps=$st_gs
set st_ok = $sc_ok
if $st_ok = 1
  echo state: $st_tag taken on path $st_path
else
  echo state: $st_tag voided, no real state on paths 1 to 3
end
