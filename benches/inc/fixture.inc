* Fixture shared by the channel benches: supply, the monitor's tester (holds
* IMON at 0.9 V) and the 10 pF load on OUT that every row names.
vdd VDD 0 {vdd}
vss VSS 0 0
vimon IMON 0 0.9
cout OUT VSS 10p
* the corner's res_xhigh_po sheet resistance, for inc/tempco.ctl
vrs rsq 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
