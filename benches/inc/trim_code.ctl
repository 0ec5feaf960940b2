* Sets the pins TRIM4..TRIM0 to the two's-complement code in the control
* variable trim_code (-16 to 15) by altering their sources.
let tc_u = $trim_code + 32*($trim_code lt 0)
let tc_v = @vdd[dc]
alter @vtrim0[dc] = tc_v*(floor(tc_u) - 2*floor(tc_u/2))
alter @vtrim1[dc] = tc_v*(floor(tc_u/2) - 2*floor(tc_u/4))
alter @vtrim2[dc] = tc_v*(floor(tc_u/4) - 2*floor(tc_u/8))
alter @vtrim3[dc] = tc_v*(floor(tc_u/8) - 2*floor(tc_u/16))
alter @vtrim4[dc] = tc_v*(floor(tc_u/16) - 2*floor(tc_u/32))
