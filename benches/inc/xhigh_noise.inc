* The body noise that ngspice leaves out of res_xhigh_po (F15): for each
* res_xhigh_po of the channel, a replica of the same w and l (its R at this
* corner, read in .control), a plain resistor that the bench sets to that R
* (4kT/R of current noise, with no DC current: it sits at 0 V), and a CCCS
* that copies its noise current across the device. A trim segment that its
* switch shorts passes its copy through the switch, as the silicon does. The
* channel instance is xch (parcel_channel_open) with FB joined to OUT_PA.
* scripts/check_replicas.py keeps the sizes here equal to the cells'.
* name   device (cell, instance)     nodes
* rf     preamp_core xrf             IN - FB
* rs     shaper xrs                  OUT_PA - xsh.X
* rpz    shaper xrpz                 xsh.X - xsh.SUM
* r2_a0  shaper xra0                 xsh.SUM - xsh.S1
* r2_a1  shaper xra1                 xsh.S1 - xsh.S2
* r2_a2  shaper xra2                 xsh.S2 - xsh.S3
* r2_a3  shaper xra3                 xsh.S3 - xsh.S4
* r2_u   shaper xru                  xsh.S4 - xsh.S5
* r2_b0  shaper xrb0                 xsh.S5 - xsh.S6
* r2_b1  shaper xrb1                 xsh.S6 - xsh.S7
* r2_b2  shaper xrb2                 xsh.S7 - xsh.S8
* r2_b3  shaper xrb3                 xsh.S8 - xsh.S9
* r2     shaper xr2                  xsh.S9 - OUT_SH
xrep_rf nrep_rf 0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.5
vrep_rf nrep_rf 0 0.1
rn_rf nz_rf 0 1meg
vn_rf nz_rf 0 0
fn_rf IN FB vn_rf 1
xrep_rs nrep_rs 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.806
vrep_rs nrep_rs 0 0.1
rn_rs nz_rs 0 1meg
vn_rs nz_rs 0 0
fn_rs FB xch.xsh.x vn_rs 1
xrep_rpz nrep_rpz 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.614
vrep_rpz nrep_rpz 0 0.1
rn_rpz nz_rpz 0 1meg
vn_rpz nz_rpz 0 0
fn_rpz xch.xsh.x xch.xsh.sum vn_rpz 1
xrep_r2_a0 nrep_r2_a0 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=7.849
vrep_r2_a0 nrep_r2_a0 0 0.1
rn_r2_a0 nz_r2_a0 0 1meg
vn_r2_a0 nz_r2_a0 0 0
fn_r2_a0 xch.xsh.sum xch.xsh.s1 vn_r2_a0 1
xrep_r2_a1 nrep_r2_a1 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=15.788
vrep_r2_a1 nrep_r2_a1 0 0.1
rn_r2_a1 nz_r2_a1 0 1meg
vn_r2_a1 nz_r2_a1 0 0
fn_r2_a1 xch.xsh.s1 xch.xsh.s2 vn_r2_a1 1
xrep_r2_a2 nrep_r2_a2 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=31.668
vrep_r2_a2 nrep_r2_a2 0 0.1
rn_r2_a2 nz_r2_a2 0 1meg
vn_r2_a2 nz_r2_a2 0 0
fn_r2_a2 xch.xsh.s2 xch.xsh.s3 vn_r2_a2 1
xrep_r2_a3 nrep_r2_a3 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=63.427
vrep_r2_a3 nrep_r2_a3 0 0.1
rn_r2_a3 nz_r2_a3 0 1meg
vn_r2_a3 nz_r2_a3 0 0
fn_r2_a3 xch.xsh.s3 xch.xsh.s4 vn_r2_a3 1
xrep_r2_u nrep_r2_u 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=4.042
vrep_r2_u nrep_r2_u 0 0.1
rn_r2_u nz_r2_u 0 1meg
vn_r2_u nz_r2_u 0 0
fn_r2_u xch.xsh.s4 xch.xsh.s5 vn_r2_u 1
xrep_r2_b0 nrep_r2_b0 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.784
vrep_r2_b0 nrep_r2_b0 0 0.1
rn_r2_b0 nz_r2_b0 0 1meg
vn_r2_b0 nz_r2_b0 0 0
fn_r2_b0 xch.xsh.s5 xch.xsh.s6 vn_r2_b0 1
xrep_r2_b1 nrep_r2_b1 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=29.66
vrep_r2_b1 nrep_r2_b1 0 0.1
rn_r2_b1 nz_r2_b1 0 1meg
vn_r2_b1 nz_r2_b1 0 0
fn_r2_b1 xch.xsh.s6 xch.xsh.s7 vn_r2_b1 1
xrep_r2_b2 nrep_r2_b2 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=59.41
vrep_r2_b2 nrep_r2_b2 0 0.1
rn_r2_b2 nz_r2_b2 0 1meg
vn_r2_b2 nz_r2_b2 0 0
fn_r2_b2 xch.xsh.s7 xch.xsh.s8 vn_r2_b2 1
xrep_r2_b3 nrep_r2_b3 0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.91
vrep_r2_b3 nrep_r2_b3 0 0.1
rn_r2_b3 nz_r2_b3 0 1meg
vn_r2_b3 nz_r2_b3 0 0
fn_r2_b3 xch.xsh.s8 xch.xsh.s9 vn_r2_b3 1
xrep_r2 nrep_r2 0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=51.123
vrep_r2 nrep_r2 0 0.1
rn_r2 nz_r2 0 1meg
vn_r2 nz_r2 0 0
fn_r2 xch.xsh.s9 OUT_SH vn_r2 1
