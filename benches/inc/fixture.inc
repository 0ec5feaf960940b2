* Fixture shared by the channel benches: supply, the monitor's tester (holds
* IMON at 0.9 V), the 10 pF load on OUT that every row names, and the trim pins.
vdd VDD 0 {vdd}
vss VSS 0 0
vimon IMON 0 0.9
cout OUT VSS 10p
* the corner's res_xhigh_po sheet resistance, for inc/tempco.ctl
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
.include trim_pins.inc
.include state_hold.inc
* ac and noise keep their own operating points, which the benches check
.option keepopinfo
* An operating point skips the plain Newton start, which overflows the body's
* expression in a long res_xhigh_po, and goes to source stepping: dynamic
* gmin stepping led the channel at ss_hot into a false state with the body of
* Rs at +-25 V, and met overflows and trim steps with no real state. Source
* stepping leaves gmin (1e-12 S) from every node to ground in the analyses
* that follow, which pulls the GOhm filter nodes off their rest, so the
* benches that read the rest state try gmin stepping first (st_gmin in
* inc/state_tran.ctl).
.option gminsteps=0 noopiter
