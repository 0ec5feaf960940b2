* Sets each added noise resistor to its replica's R at this corner (after op).
let r_rf = 0.1/abs(i(vrep_rf))
let r_rpz = 0.1/abs(i(vrep_rpz))
let r_rs = 0.1/abs(i(vrep_rs))
let r_r2 = 0.1/abs(i(vrep_r2))
alter rn_rf = r_rf
alter rn_rpz = r_rpz
alter rn_rs = r_rs
alter rn_r2 = r_r2
set rf_ohm = $&r_rf
