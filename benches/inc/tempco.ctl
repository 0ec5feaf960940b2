* RES_XHIGH_PO TEMPERATURE COEFFICIENT
* ngspice turns the body of res_xhigh_po into a B source and drops the model
* card's tc1 and tc2, so each one is restored here from the corner's sheet
* resistance (source vrs). dtemp = 2 moves the B source's reference from
* ngspice's tnom of 27 C to the card's 25 C. Needs the control variable chan,
* the channel's instance path; re-run after every reset. A name that is not in
* the netlist is an ngspice error, which voids the run.
.include rf_name.ctl
let tcx1 = -1.47e-3 - 5e-7*@vrs[dc]
foreach rxh xpa.{$rfname} xsh.xrs xsh.xrpz xsh.xra0 xsh.xra1 xsh.xra2 xsh.xra3 xsh.xru xsh.xrb0 xsh.xrb1 xsh.xrb2 xsh.xrb3 xsh.xr2
  alter @b.{$chan}.{$rxh}.brbody[tc1] = tcx1
  alter @b.{$chan}.{$rxh}.brbody[tc2] = 2.7e-6
  alter @b.{$chan}.{$rxh}.brbody[dtemp] = 2
end
