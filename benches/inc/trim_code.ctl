* Sets the pins TRIM4..TRIM0 to the two's-complement code in the control
* variable trim_code (-16 to 15), resets the circuit and restores
* res_xhigh_po's temperature coefficient (inc/tempco.ctl, which needs chan).
let tc_u = $trim_code + 32*($trim_code lt 0)
let tc_b0 = floor(tc_u) - 2*floor(tc_u/2)
let tc_b1 = floor(tc_u/2) - 2*floor(tc_u/4)
let tc_b2 = floor(tc_u/4) - 2*floor(tc_u/8)
let tc_b3 = floor(tc_u/8) - 2*floor(tc_u/16)
let tc_b4 = floor(tc_u/16) - 2*floor(tc_u/32)
alterparam trim_b0 = $&tc_b0
alterparam trim_b1 = $&tc_b1
alterparam trim_b2 = $&tc_b2
alterparam trim_b3 = $&tc_b3
alterparam trim_b4 = $&tc_b4
reset
.include tempco.ctl
