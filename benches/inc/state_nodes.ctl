* One channel's part of the state check (state_check.ctl), which sets sc_ok
* first: clears sc_ok when a node of chan lies outside its window. With
* sc_tail set, only the plot's last point is checked.
let sc_vdd = @vdd[dc]
let sc_n1 = length(v($sc_out)) - 1
foreach sc_node xsh.sum xsh.x xsh.s1 xsh.s2 xsh.s3 xsh.s4 xsh.s5 xsh.s6 xsh.s7 xsh.s8 xsh.s9 xbias.dl xbias.tap xbias.d1 xbias.d5 xbias.d9
  if $?sc_tail
    let sc_hi = v({$chan}.{$sc_node})[sc_n1]
    let sc_lo = sc_hi
  else
    let sc_hi = vecmax(v({$chan}.{$sc_node}))
    let sc_lo = vecmin(v({$chan}.{$sc_node}))
  end
  if (sc_hi gt sc_vdd + 0.3) | (sc_lo lt -0.3)
    echo state check: {$chan}.{$sc_node} from $&sc_lo to $&sc_hi V, outside the rails
    set sc_ok = 0
  end
end
if $?sc_tail
  let sc_hi = v($sc_outsh)[sc_n1]
  let sc_lo = sc_hi
else
  let sc_hi = vecmax(v($sc_outsh))
  let sc_lo = vecmin(v($sc_outsh))
end
if (sc_hi gt sc_vdd - 0.05) | (sc_lo lt 0.6)
  echo state check: $sc_outsh from $&sc_lo to $&sc_hi V, outside 0.6 V to VDD - 0.05 V
  set sc_ok = 0
end
if $?sc_tail
  let sc_hi = v($sc_out)[sc_n1]
  let sc_lo = sc_hi
else
  let sc_hi = vecmax(v($sc_out))
  let sc_lo = vecmin(v($sc_out))
end
if (sc_hi gt 0.95) | (sc_lo lt 0.15)
  echo state check: $sc_out from $&sc_lo to $&sc_hi V, outside 0.15 to 0.95 V
  set sc_ok = 0
end
if $?sc_span
  let sc_move = sc_hi - sc_lo
  if sc_move lt $sc_span
    echo state check: $sc_out moved by $&sc_move V, no response
    set sc_ok = 0
  end
end
