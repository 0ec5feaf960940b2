* The state check (state_check.ctl) on the operating point that the last ac
* sweep kept, the plot before its own; clears lg_ok when it fails. A bench
* whose circuit has no shaper (the core's own loop bench) sets no sc_outsh
* and is not checked.
if $?sc_outsh
  set lg_acplot = $curplot
  setplot previous
  unset sc_span
  .include state_check.ctl
  if $sc_ok = 0
    echo state: the operating point of ac sweep $lg_acplot failed the state check
    set lg_ok = 0
  end
  setplot $lg_acplot
end
