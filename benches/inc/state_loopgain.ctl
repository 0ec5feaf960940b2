* CHECKED LOOP GAIN
* loopgain.ctl, whose sweeps each solve their own operating point and check
* it. ngspice starts those by Newton iterations from the checked operating
* point just before (state_op.ctl); where that lands on a false state, the
* sweeps are taken again by source stepping, then from the held operating
* point (state_held.ctl). Leaves lg_ok and echoes the path.
set lg_path_ok = 0
foreach lg_path 1 2 3
  if $lg_path_ok = 0
    if $lg_path = 2
      option noopiter srcsteps=1 gminsteps=0
    end
    if $lg_path = 3
      set st_srcsteps = 1
      .include state_held.ctl
    end
    .include loopgain.ctl
    set lg_path_ok = $lg_ok
    if $lg_ok = 1
      echo state: loop gain taken on path $lg_path
    end
  end
end
set lg_ok = $lg_path_ok
if $lg_ok = 0
  echo state: loop gain voided, no real state on paths 1 to 3
end
