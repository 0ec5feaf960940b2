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
* Operating points go straight to source stepping. Dynamic gmin stepping led
* the channel at ss_hot into a false state with the body of Rs at +-25 V
* (res_xhigh_po's behavioural body), IN at 3.3 V and the shaper saturated, and
* a plain Newton start from zero overflows the body's expression in the
* divider's long res_xhigh_po, which ngspice reports as an error.
.option gminsteps=0 noopiter
