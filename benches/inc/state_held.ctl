* The held start of the state check's paths 2 and 3: an operating point with
* the shaper's SUM, X and string held at their code-0 levels through 1 kOhm
* (inc/state_hold.inc), then the holds released and ngspice set to start the
* next operating point by Newton iterations from that one, which lies next to
* the real state. st_srcsteps sets the held point's source steps.
foreach st_h sum x s1 s2 s3 s4 s5 s6 s7 s8 s9
  alter @r.xhold.rh_{$st_h}[resistance] = 1e3
  if $?sc_chan2
    alter @r.xhold2.rh_{$st_h}[resistance] = 1e3
  end
end
* fixed source steps (st_srcsteps above 1) go without gmin stepping
.include state_steps.ctl
if $st_srcsteps gt 1
  set st_gs = 0
end
option noopiter srcsteps=$st_srcsteps gminsteps=$st_gs
op
foreach st_h sum x s1 s2 s3 s4 s5 s6 s7 s8 s9
  alter @r.xhold.rh_{$st_h}[resistance] = 1e15
  if $?sc_chan2
    alter @r.xhold2.rh_{$st_h}[resistance] = 1e15
  end
end
.include state_steps.ctl
option noopiter=0 srcsteps=1 gminsteps=$st_gs
