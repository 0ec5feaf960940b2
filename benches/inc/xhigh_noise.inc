* The body noise that ngspice leaves out of res_xhigh_po (F15): for each
* res_xhigh_po of the channel, a replica of the same w and l (its R at this
* corner, read in .control), a plain resistor that the bench sets to that R
* (4kT/R of current noise, with no DC current: it sits at 0 V), and a CCCS
* that copies its noise current across the device. The channel instance is xch
* (parcel_channel_open) with FB joined to OUT_PA. scripts/check_replicas.py
* keeps the sizes here equal to the cells'.
* name   device (cell, instance)     nodes
* rf     preamp_core xrf             IN - FB
* rpz    shaper xrpz                 OUT_PA(=FB) - xsh.X
* rs     shaper xrs                  xsh.X - xsh.SUM
* r2     shaper xr2                  xsh.SUM - OUT_SH
xrep_rf nrep_rf 0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.5
vrep_rf nrep_rf 0 0.1
rn_rf nz_rf 0 1meg
vn_rf nz_rf 0 0
fn_rf IN FB vn_rf 1
xrep_rpz nrep_rpz 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
vrep_rpz nrep_rpz 0 0.1
rn_rpz nz_rpz 0 1meg
vn_rpz nz_rpz 0 0
fn_rpz FB xch.xsh.x vn_rpz 1
xrep_rs nrep_rs 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.388
vrep_rs nrep_rs 0 0.1
rn_rs nz_rs 0 1meg
vn_rs nz_rs 0 0
fn_rs xch.xsh.x xch.xsh.sum vn_rs 1
xrep_r2 nrep_r2 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96.108
vrep_r2 nrep_r2 0 0.1
rn_r2 nz_r2 0 1meg
vn_r2 nz_r2 0 0
fn_r2 xch.xsh.sum OUT_SH vn_r2 1
