* STATE CHECK
* Whether the current plot (an operating point or a transient) holds the
* channel's real state. The res_xhigh_po bodies allow false solutions, such as
* SUM at -1 V with OUT_SH at the supply, or R2's string at tens of volts, that
* no circuit supplied from VSS and VDD reaches. Every node of the shaper's
* string and of the divider must stay within 0.3 V of the rails, OUT_SH
* between 0.6 V and 50 mV under VDD, and OUT between 0.15 and 0.95 V. With
* sc_span set, OUT must also move by at least that much (V), so that a pulse
* got through. Needs chan, sc_out and sc_outsh (the node names of OUT and
* OUT_SH), and for a second channel in the same deck sc_chan2, sc_out2 and
* sc_outsh2; leaves sc_ok (1 or 0) and echoes each node that fails.
set sc_ok = 1
.include state_nodes.ctl
if $?sc_chan2
  set sc_keep_chan = $chan
  set sc_keep_out = $sc_out
  set sc_keep_outsh = $sc_outsh
  set chan = $sc_chan2
  set sc_out = $sc_out2
  set sc_outsh = $sc_outsh2
  .include state_nodes.ctl
  set chan = $sc_keep_chan
  set sc_out = $sc_keep_out
  set sc_outsh = $sc_keep_outsh
end
